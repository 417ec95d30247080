import math
import re


def parse(text):
    if not isinstance(text, str) or not text.strip():
        raise ValueError("noise printout is missing or empty")
    vectors = {}
    for raw in text.splitlines():
        line = raw.strip()
        if not line.startswith(("onoise", "inoise", "frequency")) or "=" not in line:
            continue
        name, _, value = line.rpartition("=")
        name = name.strip()
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"garbled noise line {raw!r}") from None
        if not math.isfinite(number) or number < 0:
            raise ValueError(f"noise value is not a finite non-negative number: {raw!r}")
        if name == "frequency":
            vectors = {}  # new frequency point

        # PSP prints two flicker generators under one name, and their powers add
        vectors[name] = math.hypot(vectors[name], number) if name in vectors else number
    if "onoise_spectrum" not in vectors:
        raise ValueError("onoise_spectrum is missing from the noise printout")
    return vectors


def _check(vectors):
    if not isinstance(vectors, dict) or not vectors:
        raise ValueError("noise vectors are missing or empty")


def device_power(vectors, path):
    _check(vectors)
    path = str(path).lower()
    if not path:
        raise ValueError("device path is empty")

    # Plain element: rs at the top level, r.xdut.rb inside a subcircuit
    leaf = path.rpartition(".")[2]
    element = f"onoise_{path}" if "." not in path else f"onoise_{leaf[0]}.{path}"
    if element in vectors:
        return vectors[element] ** 2

    # Kit subcircuit: totals of the devices inside, such as n.xdut.xmi.nsg13_lv_nmos
    nested = re.compile(rf"onoise_[a-z]\.{re.escape(path)}\.[^.]+\..+")
    if any(nested.fullmatch(name) for name in vectors):
        raise ValueError(f"{path} is a subcircuit holding devices, not one device")
    inner = re.compile(rf"onoise_([a-z])\.{re.escape(path)}\.(\1[^.]*)")
    names = [match.group(2) for name in vectors if (match := inner.fullmatch(name))]
    totals = [name for name in names if not any(name.startswith(other + "_") for other in names)]
    if not totals:
        raise ValueError(f"no noise vector for device {path}")
    return sum(vectors[f"onoise_{name[0]}.{path}.{name}"] ** 2 for name in totals)


def share_pct(vectors, paths):
    """Share of the output noise power of one device, or of the fingers of one device given as a list."""
    _check(vectors)
    total = vectors.get("onoise_spectrum")
    if total is None or total <= 0:
        raise ValueError("onoise_spectrum is missing or zero")
    paths = [paths] if isinstance(paths, str) else list(paths)
    if not paths:
        raise ValueError("no device paths for the noise share")
    if len({str(path).lower() for path in paths}) != len(paths):
        raise ValueError(f"a device is listed twice in {paths}")
    return 100.0 * sum(device_power(vectors, path) for path in paths) / total ** 2


def noise_figure_db(total_density, source_density):
    densities = []
    for name, value in (("total", total_density), ("source", source_density)):
        try:
            density = float(value)
        except (TypeError, ValueError):
            density = math.nan
        if not math.isfinite(density) or density <= 0:
            raise ValueError(f"{name} noise density must be finite and positive, got {value!r}")
        densities.append(density)
    return 10.0 * math.log10(densities[0] ** 2 / densities[1] ** 2)


def source_vector(vectors, name):
    density = math.sqrt(device_power(vectors, name))
    if density == 0:
        raise ValueError(f"source resistor {name} shows no output noise")
    return density
