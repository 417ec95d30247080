import re
import sys

import numpy as np
import skrf

REFERENCE_HZ = 1e9
FILE_NAME = re.compile(r"stability_code(\d+)\.s2p")


def curves(network):
    """Rollett K, mu and |delta| at each frequency of a two-port referred to 50 ohm."""
    if not isinstance(network, skrf.Network) or network.nports != 2:
        raise ValueError("expected a two-port skrf Network")
    s = network.s
    if s.shape[0] == 0:
        raise ValueError("network has no frequency points")
    if not np.all(np.isfinite(s)):
        raise ValueError("S-parameters hold non-finite values")
    if not np.allclose(network.z0, 50.0):
        raise ValueError("S-parameters are not referred to 50 ohm")

    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise ValueError("S12*S21 vanishes, so K and mu are undefined")
    mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + loop)
    return np.asarray(network.stability, dtype=float), mu, np.abs(delta)


def figures(network):
    k, mu, delta = curves(network)
    s21 = network.s[:, 1, 0]
    nearest = np.argmin(np.abs(network.f - REFERENCE_HZ))
    return {
        "k_min": float(np.min(k)),
        "mu_min": float(np.min(mu)),
        "delta_max": float(np.max(delta)),
        "s21_50ohm_db": float(20 * np.log10(np.abs(s21[nearest]))),
    }


def load(path):
    try:
        return skrf.Network(path)
    except FileNotFoundError:
        raise
    except Exception as error:
        # The Touchstone reader fails with many exception types on a garbled file
        raise ValueError(f"unreadable Touchstone file ({type(error).__name__}: {error})") from None


def main(argv=None):
    files = sys.argv[1:] if argv is None else list(argv)
    if not files:
        print("usage: python3 -m hush.stability stability_code<N>.s2p ...", file=sys.stderr)
        return 2
    results = {}
    for path in files:
        try:
            match = FILE_NAME.fullmatch(path.replace("\\", "/").rpartition("/")[2])
            if not match:
                raise ValueError("name does not follow stability_code<N>.s2p")
            code = int(match.group(1))
            if code in results:
                raise ValueError(f"code {code} given twice")
            results[code] = figures(load(path))
        except (OSError, ValueError) as error:
            print(f"{path}: {error}", file=sys.stderr)
            return 1

    for code, values in results.items():
        print(f"k_min_code{code} = {values['k_min']:.4f}")
    worst = results.values()
    print(f"k_min = {min(v['k_min'] for v in worst):.4f}")
    print(f"mu_min = {min(v['mu_min'] for v in worst):.4f}")
    print(f"delta_max = {max(v['delta_max'] for v in worst):.4f}")
    print(f"s21_50ohm_db = {min(v['s21_50ohm_db'] for v in worst):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
