import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hush import bench  # noqa: E402

CODES = (0, 15)


def main():
    setting = bench.Setting()
    found = bench.amplifier_devices(setting.devices())
    lines = []
    for code in CODES:
        lines += [f"alterparam code = {code}", "reset", "op", f'echo "@@margins {code}"']
        lines += [f"print {name}" for group in found.values() for parameter in ("vds", "vdss")
                  for name in bench.group_probes(group, parameter)]
    printed = setting.run("headroom", setting.deck("rajah-hush saturation margins at codes 0 and 15", "\n".join(lines)))

    margins = []
    for code, text in zip(CODES, printed.split("@@margins ")[1:]):
        if int(text.split()[0]) != code:
            raise SystemExit(f"margins printed out of order at code {code}")
        values = bench.values(text)
        for name, group in found.items():
            margin = 1e3 * (bench.group_voltage(values, group, "vds") - bench.group_voltage(values, group, "vdss"))
            bench.emit(f"margin_{name}_code{code}_mv", margin)
            margins.append(margin)
    if len(margins) != len(CODES) * len(found):
        raise SystemExit("the run printed margins for fewer codes than asked")
    bench.emit("headroom_min_mv", min(margins))


if __name__ == "__main__":
    main()
