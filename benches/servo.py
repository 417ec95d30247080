import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hush import bench, servo  # noqa: E402

CODES = (0, 15)
WAKE = 0.5e-6  # iref returns
LEVEL = (4e-6, 5e-6)  # settled level after the wake
KICK = 5e-6  # 50 uA step into rf_out
AFTER = (7e-6, 8e-6)  # level after the step
STOP = 8e-6
BAND = 5e-3
FALLBACK = re.compile(r"(?i)transient op started")

TRIMS = ["vtrim3 trim3 0 {vdd*floor(code/8)}", "vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}",
         "vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}", "vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}"]


def deck(setting, title, code, iref, kick, extra=(), control=()):
    core = [] if setting.core_drawn() else [f'.include "{bench.CORE}"']
    lines = [f"* {title}", f'.include "{setting.header}"', f'.include "{setting.netlist}"', *core,
             f".param code={code}", *extra, "vdd vdd 0 {vdd}", f"iiref vdd iref {iref}", *TRIMS,
             "vsource source 0 dc 0", "rsource source rf_in 50", bench.INSTANCE, "cmixer rf_out 0 300f",
             f"ikick 0 rf_out {kick}", ".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def converged(setting, name):
    log = (setting.folder / f"{name}.log").read_text()
    if FALLBACK.search(log):
        raise SystemExit(f"{name}: the operating point converged only by the transient fallback")


def powerdown_points(setting):
    """{code: {node: volts}} of the power-down operating point, with iref at 0."""
    control = []
    for code in CODES:
        control += [f"alterparam code = {code}", "reset", "op", f'echo "@@code {code}"', "print all"]

    # Every node gets 1e12 ohm to ground so that the power-down point converges at -40 C. The shunt stays
    # out of the transient, which it slows twelvefold.
    text = deck(setting, "rajah-hush I3 servo, power-down operating point", 0, 0, 0,
                [".option rshunt=1e12"], control)
    printed = setting.run("powerdown", text)
    converged(setting, "powerdown")
    points = {}
    for part in printed.split("@@code ")[1:]:
        code, _, body = part.partition("\n")
        levels = {name: value for name, value in bench.values(body).items() if "#" not in name}
        if "rf_out" not in levels or "xdut.vbinj" not in levels:
            raise SystemExit(f"the power-down point at code {code} lacks rf_out or xdut.vbinj")
        points[int(code)] = levels
    if sorted(points) != list(CODES):
        raise SystemExit(f"the power-down run printed codes {sorted(points)}, not {list(CODES)}")
    return points


def wake_and_step(setting, code, levels):
    """The transient from the power-down point: iref returns at WAKE, and 50 uA steps into rf_out at KICK."""
    name = f"wake_code{code}"
    iref = f"pwl(0 0 {WAKE:g} 0 {WAKE + 10e-9:g} {{iref}})"
    kick = f"pwl(0 0 {KICK:g} 0 {KICK + 1e-9:g} 50u)"

    # The power-down point holds every node during the transient's own operating point, which then needs
    # no fallback, and is released at the start
    held = [f".ic v({node})={volts:.9g}" for node, volts in sorted(levels.items())]
    control = [f"tran 1n {STOP:g} 0 10n", "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt v(rf_out)"]
    setting.run(name, deck(setting, f"rajah-hush I3 servo, wake-up and step at code {code}", code, iref, kick,
                           held, control))
    converged(setting, name)
    return servo.read_wave(setting.folder / f"{name}.txt")


def main():
    setting = bench.Setting()
    swings, wakes = [], []
    for code, levels in powerdown_points(setting).items():
        time, volts = wake_and_step(setting, code, levels)
        try:
            still = servo.drift(time, volts, 0, WAKE)
            wake = servo.settling_time(time, volts, WAKE, LEVEL, BAND)
            jump, swing, residue = servo.step_figures(time, volts, KICK, LEVEL, AFTER, 2e-6)
        except ValueError as error:
            raise SystemExit(f"code {code}: {error}") from None
        bench.emit(f"powerdown_drift_code{code}_mv", still * 1e3)
        bench.emit(f"wake_code{code}_us", wake * 1e6)
        bench.emit(f"jump_code{code}_mv", jump * 1e3)
        bench.emit(f"undershoot_code{code}_pct", swing)
        bench.emit(f"residual_code{code}_pct", residue)
        swings.append(swing)
        wakes.append(wake)
    bench.emit("servo_undershoot_pct", servo.worst(swings))
    bench.emit("servo_wake_us", servo.worst(wakes) * 1e6)


if __name__ == "__main__":
    main()
