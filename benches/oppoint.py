import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hush import bench, netlist  # noqa: E402

CODE = 8
NODES = {"x": "xdut.x", "y": "xdut.y", "a": "xdut.a", "g3": "xdut.g3", "out": "rf_out"}
MIXER = 300e-15
TERMINAL_CAPS = {"g": ("cgg", "cgsol", "cgdol"), "d": ("cdd", "cgdol", "cjd"), "s": ("css", "cgsol", "cjs")}


def main():
    setting = bench.Setting()
    devices = setting.devices()
    stack = bench.amplifier_devices(devices)
    found = {name: stack[name] for name in ("mi", "mp", "m2", "m3", "injector", "m2c")}

    # The servo's OTA and second stage, for the loop's equations in doc/design.rst
    servo = bench.bias_devices(devices)
    found.update({name: stack[name] for name in ("ota", "tail", "stage")})
    found.update({name: servo[name] for name in ("ota_pair", "ota_load", "stage_input", "stage_diode")})

    # OPERATING POINT
    lines = [f"alterparam code = {CODE}", "reset", "op"]
    lines += [f"print {name}" for group in found.values() for parameter in ("ids", "gm", "gds", "vds", "vdss")
              for name in bench.group_probes(group, parameter)]

    # NODE CAPACITANCE: every MOS terminal and wire load on the node; the coupling capacitors are left out
    attached = [device for device in devices if device.model.startswith("sg13_lv") and {*device.nodes} & {*NODES.values()}]
    lines += [f"print {bench.mos_probe(device, parameter)}" for device in attached for parameter in TERMINAL_CAPS["g"] +
              TERMINAL_CAPS["d"] + TERMINAL_CAPS["s"]]

    # Each finger's drain and source are told apart by their voltages
    sides = sorted({net for device in attached for net in (device.nodes[0], device.nodes[2]) if net != "0"})
    lines += [f"print v({net})" for net in sides]
    printed = bench.values(setting.run("oppoint", setting.deck("rajah-hush design point", "\n".join(lines))))
    loads = {name: sum(netlist.value(device) for device in devices if device.model == "c" and node in device.nodes)
             for name, node in NODES.items()}
    loads["out"] += MIXER
    level = lambda net: 0.0 if net == "0" else bench.probe(printed, f"v({net})")  # noqa: E731
    for device in attached:
        for terminal, node in zip("dgs", bench.conducting_sides(device, level)):
            for name in [name for name, wanted in NODES.items() if wanted == node]:
                loads[name] += sum(abs(bench.probe(printed, bench.mos_probe(device, parameter)))
                                   for parameter in TERMINAL_CAPS[terminal])


    for label, group in found.items():
        get = lambda parameter: abs(bench.group_sum(printed, group, parameter))  # noqa: E731
        margin = abs(bench.group_voltage(printed, group, "vds")) - abs(bench.group_voltage(printed, group, "vdss"))
        bench.emit(f"{label}_id_ma", get("ids") * 1e3)
        bench.emit(f"{label}_gm_ms", get("gm") * 1e3)
        bench.emit(f"{label}_gds_ms", get("gds") * 1e3)
        bench.emit(f"{label}_gm_id", get("gm") / get("ids"))
        bench.emit(f"{label}_margin_mv", margin * 1e3)
    for name, farads in loads.items():
        bench.emit(f"c_{name}_ff", farads * 1e15)


if __name__ == "__main__":
    main()
