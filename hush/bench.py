import math
import os
import re
import subprocess
from pathlib import Path

from . import netlist

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "spice" / "rajah_hush.spice"
FIXTURE = ROOT / "benches" / "fixture.sp"
INSTANCE = "xdut rf_in rf_out trim3 trim2 trim1 trim0 iref vdd 0 rajah_hush"
CODES = range(16)

# TEST ELEMENTS
# A test current where Mi's channel noise enters: y to ground
PROBE = "iprobe xdut.y 0 dc 0 ac 0"
# Test voltages at a and g3, and an AC short at rf_out, each through a capacitor so that the operating point
# stays that of the normal circuit. The capacitors sit at 1e-21 F in the other runs and are raised to 1 mF
# only for the transconductance runs, where they also hold the undriven one of a and g3 at AC ground.
TEST_ELEMENTS = ["vtest_a test_a 0 dc 0 ac 0", "ctest_a test_a xdut.a 1e-21",
                 "vtest_g3 test_g3 0 dc 0 ac 0", "ctest_g3 test_g3 xdut.g3 1e-21",
                 "vshort short 0 dc 0 ac 0", "cshort rf_out short 1e-21"]
HOLD = [f"  alter {name} = 1e-3" for name in ("ctest_a", "ctest_g3", "cshort")]
NOISE_KELVIN = 290.0
FAILURES = re.compile(r"(?im)^(error\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*|.*singular matrix.*|"
                      r".*no such vector.*|.*not available or has zero length.*|.*\binvalid\b.*)$")


class Setting:
    """What signoff hands a command bench, read from the environment."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
                   if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"missing {', '.join(missing)}: run this bench through signoff")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        for path in (self.header, self.netlist, CORE, FIXTURE):
            if not path.is_file():
                raise SystemExit(f"{path} is missing")

    def source_line(self):
        # dtemp, not temp, holds the source resistor at 290 K whatever the corner
        return f"rsource source rf_in 50 dtemp={NOISE_KELVIN - 273.15 - self.temp:.4f}"

    def netlist_text(self):
        return expand_includes(self.netlist)

    def core_drawn(self):
        """True where signoff hands the extracted core itself, which then replaces spice/rajah_hush.spice."""
        return re.search(r"(?im)^\.subckt\s+rajah_hush\s", self.netlist_text()) is not None

    def deck(self, title, control, *elements):
        core = [] if self.core_drawn() else [f'.include "{CORE}"']
        lines = [f"* {title}", f'.include "{self.header}"', f'.include "{self.netlist}"', *core,
                 f'.include "{FIXTURE}"', "vsource source 0 dc 0 ac 1", self.source_line(), *elements, ".control",
                 "set num_threads=1", control.strip(), ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def run(self, name, text):
        """Run one deck in the bench's folder; any ngspice error fails the bench."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        (self.folder / f"{name}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise SystemExit(f"ngspice exited {done.returncode} on {deck}")
        if found := FAILURES.search(done.stdout + done.stderr):
            raise SystemExit(f"ngspice failed on {deck}: {found.group(0).strip()}")
        return done.stdout

    def devices(self):
        text = self.netlist_text()
        if not self.core_drawn():
            text += "\n" + CORE.read_text()
        return netlist.flatten(text, INSTANCE)


def expand_includes(path, depth=0):
    """A netlist's text with its .include lines replaced by the files they name, as ngspice reads them."""
    if depth > 8:
        raise SystemExit(f"{path}: .include nested deeper than 8 files")
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*\.include\s+(?:\"([^\"]+)\"|'([^']+)'|(\S+))\s*", line, re.IGNORECASE)
        if match:
            named = Path(next(group for group in match.groups() if group))
            lines.append(expand_includes(named if named.is_absolute() else path.parent / named, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def amplifier_devices(devices):
    """The devices whose saturation the amplifier needs, each a group of parallel fingers found by its terminals."""
    found = {
        "mi": netlist.find_group(devices, "sg13_lv_nmos", g="xdut.x", d="xdut.y"),
        "mp": netlist.find_group(devices, "sg13_lv_pmos", g="xdut.vbp", d="xdut.y"),
        "m2": netlist.find_group(devices, "sg13_lv_nmos", g="xdut.a", s="0"),
        "m3": netlist.find_group(devices, "sg13_lv_nmos", g="xdut.g3", s="rf_out"),
        "injector": netlist.find_group(devices, "sg13_lv_pmos", g="xdut.vbinj", d="rf_out"),
        "stage": netlist.find_group(devices, "sg13_lv_nmos", g="xdut.xcancel.g2g", d="xdut.vbinj"),
    }
    found["m2c"] = netlist.find_group(devices, "sg13_lv_nmos", s=found["m2"].nodes[0], d="rf_out")
    found["ota"] = netlist.find_group(devices, "sg13_lv_nmos", d="xdut.xcancel.ota", g="xdut.xcancel.r3")
    found["tail"] = netlist.find_group(devices, "sg13_lv_nmos", d=found["ota"].nodes[2], s="0")
    return found


def bias_devices(devices):
    """Every other current-carrying device: the bias generator, the replicas, the servo's OTA and the DAC."""
    nmos = lambda **terminals: netlist.find_group(devices, "sg13_lv_nmos", **terminals)  # noqa: E731
    pmos = lambda **terminals: netlist.find_group(devices, "sg13_lv_pmos", **terminals)  # noqa: E731
    found = {
        "iref_diode": nmos(g="iref", d="iref", s="0"),
        "mirror_vbp": nmos(g="iref", d="xdut.vbp", s="0"),
        "mirror_vpd": nmos(g="iref", d="xdut.vpd", s="0"),
        "p_reference": pmos(g="xdut.vbp", d="xdut.vbp", s="vdd"),
        "code0_reference": pmos(g="xdut.vbp", d="xdut.vb2", s="vdd"),
        "cascode_source": pmos(g="xdut.vbp", d="xdut.vbc", s="vdd"),
        "dac_reference": pmos(g="xdut.vpd", d="xdut.vpd", s="vdd"),
        "m2_replica": nmos(g="xdut.vb2", s="0"),
        "m2c_replica": nmos(g="xdut.vbc", d="xdut.vb2"),
        "cascode_diode": nmos(g="xdut.vbc", d="xdut.vbc"),
        "m3_replica": nmos(g="vdd", d="vdd", s="xdut.xcancel.r3"),
        "replica_sink": nmos(g="iref", d="xdut.xcancel.r3", s="0"),
        "ota_pair": nmos(g="xdut.xcancel.sense", d="xdut.xcancel.dm"),
        "ota_diode": pmos(g="xdut.xcancel.dm", d="xdut.xcancel.dm", s="vdd"),
        "ota_load": pmos(g="xdut.xcancel.dm", d="xdut.xcancel.ota", s="vdd"),
        "stage_input": pmos(g="xdut.xcancel.ota", d="xdut.xcancel.g2g"),
        "stage_diode": nmos(g="xdut.xcancel.g2g", d="xdut.xcancel.g2g"),
        "injector_diode": pmos(g="xdut.vbinj", d="xdut.vbinj", s="vdd"),
    }
    for bit in range(4):
        found[f"dac_bit{bit}"] = pmos(g="xdut.vpd", d=f"xdut.xdac.p{bit}", s="vdd")
    return found


def triode_devices(devices, stage):
    """The devices that are in triode or carry no current by design, which the headroom bench names and
    leaves out of its least margin: the cascode bias's triode NMOS, whose Vds sets d2, the power-down
    switch under the servo's mirror, the DAC's steering switches and its inverters, the bias generator's
    power-down inverters and clamps, and the servo's power-down pull-up."""
    nmos = lambda **terminals: netlist.find_group(devices, "sg13_lv_nmos", **terminals)  # noqa: E731
    pmos = lambda **terminals: netlist.find_group(devices, "sg13_lv_pmos", **terminals)  # noqa: E731
    diode = nmos(g="xdut.vbc", d="xdut.vbc")
    found = {
        "cascode_triode": nmos(g="xdut.vbc", d=diode.nodes[2], s="0"),
        "powerdown_switch": nmos(g="xdut.vbc", d=stage.nodes[2], s="0"),
    }
    for bit in range(4):
        found[f"dac_on_switch{bit}"] = pmos(g=f"xdut.xdac.trimb{bit}", d="xdut.vb2", s=f"xdut.xdac.p{bit}")
        found[f"dac_off_switch{bit}"] = pmos(g=f"trim{bit}", d="xdut.vbinj", s=f"xdut.xdac.p{bit}")
        found[f"dac_inverter{bit}_p"] = pmos(g=f"trim{bit}", d=f"xdut.xdac.trimb{bit}", s="vdd")
        found[f"dac_inverter{bit}_n"] = nmos(g=f"trim{bit}", d=f"xdut.xdac.trimb{bit}", s="0")

    # power-down sense and clamps, whose inner nets carry no label
    found["powerdown_pullup"] = pmos(g="iref", s="vdd")
    sense = found["powerdown_pullup"].nodes[0]
    found["powerdown_sense"] = nmos(g="iref", d=sense, s="0")
    found["powerdown_clamp_vb2"] = nmos(g=sense, d="xdut.vb2", s="0")
    found["powerdown_inverter_p"] = pmos(g=sense, s="vdd")
    release = found["powerdown_inverter_p"].nodes[0]
    found["powerdown_inverter_n"] = nmos(g=sense, d=release, s="0")
    found["powerdown_clamp_vbp"] = pmos(g=release, d="xdut.vbp", s="vdd")
    found["servo_pullup"] = pmos(g="xdut.pdb", d="xdut.xcancel.ota", s="vdd")
    return found


def saturation_margins(found, groups):
    """Least Vds - Vdsat in mV over the fingers of each group, from the printed operating point.

    Each finger of an extraction draws its own mismatch, so Vdsat differs between the fingers of a
    mismatch sample and the least one counts.
    """
    margins = {}
    for name, group in groups.items():
        pairs = zip(group_probes(group, "vds"), group_probes(group, "vdss"))
        margins[name] = min(1e3 * (probe(found, vds) - probe(found, vdss)) for vds, vdss in pairs)
    return margins


def least_margin(margins):
    """(name, margin) of the group with the least margin."""
    if not margins:
        raise SystemExit("no saturation margins to compare")
    name = min(margins, key=margins.get)
    return name, margins[name]


def blocks(text, marker="@@code"):
    """{code: text printed after its marker line}."""
    parts = re.split(rf"(?m)^{marker} (\d+)\s*$", text)
    codes = [int(code) for code in parts[1::2]]
    if sorted(codes) != list(CODES):
        raise SystemExit(f"the run printed codes {codes}, not 0 to 15 once each")
    found = dict(zip(codes, parts[2::2]))
    return found


def values(text):
    """Every 'name = number' line of a block, by name."""
    found = {}
    for name, number in re.findall(r"(?m)^(\S+)\s*=\s*(\S+)\s*$", text):
        try:
            value = float(number)
        except ValueError:
            continue

        # float() reads nan and inf, and max() or min() would later drop a nan that is not first
        if not math.isfinite(value):
            raise SystemExit(f"the run printed {name} = {number}, not a finite number")
        found[name.lower()] = value
    return found


def probe(found, name):
    value = found.get(name.lower())
    if value is None:
        raise SystemExit(f"the run printed no {name}")
    return value


def mos_probe(device, parameter):
    return f"@n.{device.path}.n{device.model}[{parameter}]"


def group_probes(group, parameter):
    return [mos_probe(device, parameter) for device in group.devices]


def group_sum(found, group, parameter):
    """A current, conductance or capacitance of a group of fingers: the sum over the fingers."""
    return sum(probe(found, name) for name in group_probes(group, parameter))


def group_voltage(found, group, parameter, tolerance=1e-3):
    """A voltage of a group of fingers (vds, vdss), which must agree over the fingers within the tolerance."""
    levels = [probe(found, name) for name in group_probes(group, parameter)]
    if max(levels) - min(levels) > tolerance:
        raise SystemExit(f"{parameter} of the {len(levels)} fingers {group.devices[0].path} ... spreads from "
                         f"{min(levels):.6g} to {max(levels):.6g} V")
    return levels[0]


def conducting_sides(device, level):
    """(drain, gate, source) nets of a MOS finger as it conducts, from level(net) in volts.

    The kit's models report the drain's capacitances and vds on the side that acts as drain, and an
    extraction names either side the drain.
    """
    drain, gate, source = device.nodes[:3]
    lift = level(drain) - level(source)
    if device.model.endswith("nmos") and lift < 0 or device.model.endswith("pmos") and lift > 0:
        drain, source = source, drain
    return drain, gate, source


def cap_probe(device):
    return f"@c.{device.path}.c1[capacitance]"


def code_loop(body):
    """A control loop over the 16 codes that prints a marker before each code's block."""
    return "\n".join(["let code = 0", "while code < 16", "  alterparam code = $&code", "  reset",
                      '  echo "@@code $&code"', body.strip(), "  destroy all", "  let code = code + 1", "end"])


def emit(name, value):
    if not math.isfinite(value):
        raise SystemExit(f"{name} came out as {value}, not a finite number")
    print(f"{name} = {value:.6g}")
