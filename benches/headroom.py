import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hush import bench  # noqa: E402

CODES = (0, 15)


def main():
    setting = bench.Setting()
    devices = setting.devices()
    found = bench.amplifier_devices(devices)
    found.update(bench.bias_devices(devices))
    triode = bench.triode_devices(devices, found["stage"])
    lines = []
    for code in CODES:
        lines += [f"alterparam code = {code}", "reset", "op", f'echo "@@margins {code}"',
                  "let supply_ma = -i(vdd) * 1e3", "print supply_ma"]
        lines += [f"print {name}" for group in [*found.values(), *triode.values()] for parameter in ("vds", "vdss")
                  for name in bench.group_probes(group, parameter)]
        lines += [f"print {name}" for group in found.values() for name in bench.group_probes(group, "ids")]
    title = "rajah-hush saturation margins and bias currents at codes 0 and 15"
    printed = setting.run("headroom", setting.deck(title, "\n".join(lines)))

    least = {}
    blocks = printed.split("@@margins ")[1:]
    if len(blocks) != len(CODES):
        raise SystemExit(f"the run printed margins for {len(blocks)} codes, not {len(CODES)}")
    for code, text in zip(CODES, blocks):
        if int(text.split()[0]) != code:
            raise SystemExit(f"margins printed out of order at code {code}")
        values = bench.values(text)
        margins = bench.saturation_margins(values, found)
        for name, margin in margins.items():
            bench.emit(f"margin_{name}_code{code}_mv", margin)
        bench.emit(f"supply_code{code}_ma", bench.probe(values, "supply_ma"))
        for name, group in found.items():
            bench.emit(f"current_{name}_code{code}_ua", 1e6 * abs(bench.group_sum(values, group, "ids")))
        for name, group in triode.items():
            bench.emit(f"triode_{name}_code{code}_vds_mv", 1e3 * bench.group_voltage(values, group, "vds"))
        least[code] = bench.least_margin(margins)

    # Devices in triode by design are printed above and judged by no row
    code = min(least, key=lambda code: least[code][1])
    name, margin = least[code]
    print(f"least margin: {name} at code {code}")
    bench.emit("headroom_min_mv", margin)


if __name__ == "__main__":
    main()
