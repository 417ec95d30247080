import cmath
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hush import admittance, bench, netlist  # noqa: E402

CODES = (0, 15)
FREQUENCY = 2.5e9
X, Y, A, RF_IN = "xdut.x", "xdut.y", "xdut.a", "rf_in"
GATE = ("cgg", "cgd", "cgsol", "cgdol")
DRAIN = ("cdd", "cgdol", "cjd")
SIGNALS = ("v(rf_in)", f"v({X})", f"v({Y})", f"v({A})", "i(vsource)")


def units(devices, nets):
    found = [one for one in devices if one.model == "cap_cmim" and {*one.nodes} == nets]
    if not found:
        raise SystemExit(f"no cap_cmim between {' and '.join(sorted(nets))}")
    return found


def wiring(devices, net):
    """Wiring capacitance from net to each other net, in F."""
    found = {}
    for one in devices:
        if one.model == "c" and net in one.nodes and one.nodes[0] != one.nodes[1]:
            other = one.nodes[1] if one.nodes[0] == net else one.nodes[0]
            found[other] = found.get(other, 0.0) + netlist.value(one)
    if not found:
        raise SystemExit(f"the netlist holds no wiring on {net}")
    return found


def complex_values(text):
    found = {}
    for name, real, imaginary in re.findall(r"(?m)^(\S+)\s*=\s*(\S+?),(\S+)\s*$", text):
        value = complex(float(real), float(imaginary))
        if not cmath.isfinite(value):
            raise SystemExit(f"the run printed {name} = {value}")
        found[name.lower()] = value
    missing = [name for name in SIGNALS if name not in found]
    if missing:
        raise SystemExit(f"the run printed no {', '.join(missing)}")
    return found


def main():
    setting = bench.Setting()
    devices = setting.devices()
    stack = bench.amplifier_devices(devices)
    mi, mp = stack["mi"], stack["mp"]
    rf = netlist.find(devices, "rppd", n1=X, n2=Y)
    cin, cf2, cf1 = units(devices, {X, RF_IN}), units(devices, {X, A}), units(devices, {Y, A})
    c3 = units(devices, {Y, "xdut.g3"})
    at_x, at_y, at_pad = wiring(devices, X), wiring(devices, Y), wiring(devices, RF_IN)

    # OPERATING POINT, THEN THE INPUT AT THE BAND EDGE
    probes = [name for parameter in GATE for name in bench.group_probes(mi, parameter)]
    probes += [name for group in (mi, mp) for parameter in DRAIN for name in bench.group_probes(group, parameter)]
    probes += [bench.cap_probe(one) for one in cin + cf2 + cf1 + c3]
    probes.append(f"@n.{rf.path}.nr1[r_dc]")
    lines = []
    for code in CODES:
        lines += [f"alterparam code = {code}", "reset", "op", f'echo "@@op {code}"']
        lines += [f"print {name}" for name in probes]
        lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f'echo "@@ac {code}"', f"print {' '.join(SIGNALS)}",
                  "destroy all"]
    printed = setting.run("budget", setting.deck("rajah-hush capacitance at the input", "\n".join(lines)))

    parts = re.split(r"(?m)^@@(op|ac) (\d+)\s*$", printed)
    blocks = {(kind, int(code)): text for kind, code, text in zip(parts[1::3], parts[2::3], parts[3::3])}
    for code in CODES:
        if ("op", code) not in blocks or ("ac", code) not in blocks:
            raise SystemExit(f"the run printed no operating point or AC block at code {code}")
        found = bench.values(blocks[("op", code)])
        signal = complex_values(blocks[("ac", code)])
        group = lambda group, name: bench.group_sum(found, group, name)  # noqa: E731
        caps = lambda chosen: sum(bench.probe(found, bench.cap_probe(one)) for one in chosen)  # noqa: E731

        # x, device by device
        quiet = sum(value for net, value in at_x.items() if net not in (A, Y, RF_IN))
        node = admittance.InputNode(
            gate=group(mi, "cgg") - group(mi, "cgd") + group(mi, "cgsol"),
            miller=group(mi, "cgd") + group(mi, "cgdol") + at_x.get(Y, 0.0),
            rf=bench.probe(found, f"@n.{rf.path}.nr1[r_dc]"),
            divider=caps(cf2) + at_x.get(A, 0.0),
            wire=quiet,
            cin=caps(cin) + at_x.get(RF_IN, 0.0),
            pad=sum(value for net, value in at_pad.items() if net != X),
            gain=signal[f"v({Y})"] / signal[f"v({X})"],
            suppression=signal[f"v({A})"] / signal[f"v({X})"])
        tag = f"code{code}"
        bench.emit(f"x_gate_{tag}_ff", node.gate * 1e15)
        bench.emit(f"x_miller_{tag}_ff", node.miller * 1e15)
        bench.emit(f"x_cf2_{tag}_ff", node.divider * 1e15)
        bench.emit(f"x_wire_{tag}_ff", node.wire * 1e15)
        bench.emit(f"rf_in_pad_{tag}_ff", node.pad * 1e15)
        bench.emit(f"cin_{tag}_pf", node.cin * 1e12)
        bench.emit(f"rf_{tag}_ohm", node.rf)

        # y, device by device
        bench.emit(f"y_mi_drain_{tag}_ff", sum(group(mi, name) for name in DRAIN) * 1e15)
        bench.emit(f"y_mp_drain_{tag}_ff", sum(group(mp, name) for name in DRAIN) * 1e15)
        bench.emit(f"y_cf1_{tag}_ff", caps(cf1) * 1e15)
        bench.emit(f"y_c3_{tag}_ff", caps(c3) * 1e15)
        bench.emit(f"y_wire_{tag}_ff", sum(value for net, value in at_y.items() if net not in (X, A)) * 1e15)

        # the terms at x and the reflection they give, against the run's own
        bench.emit(f"gain_{tag}_mag", abs(node.gain))
        bench.emit(f"gain_{tag}_deg", math.degrees(cmath.phase(node.gain)))
        bench.emit(f"suppression_{tag}_mag", abs(node.suppression))
        bench.emit(f"suppression_{tag}_deg", math.degrees(cmath.phase(node.suppression)))
        for name, value in admittance.terms(node, FREQUENCY).items():
            bench.emit(f"g_{name}_{tag}_ms", value.real * 1e3)
            bench.emit(f"b_{name}_{tag}_ms", value.imag * 1e3)
        predicted = admittance.input_admittance(node, FREQUENCY)
        simulated = -signal["i(vsource)"] / signal["v(rf_in)"]
        for name, value in (("equation", predicted), ("run", simulated)):
            bench.emit(f"g_in_{name}_{tag}_ms", value.real * 1e3)
            bench.emit(f"b_in_{name}_{tag}_ms", value.imag * 1e3)
            bench.emit(f"s11_{name}_{tag}_db", admittance.reflection_db(value))


if __name__ == "__main__":
    main()
