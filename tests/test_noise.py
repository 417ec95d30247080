import math
from pathlib import Path

import pytest

from hush import noise

CASES = Path(__file__).parent / "cases"
MOS = "onoise_n.xdut.xstage.xmi.nsg13_lv_nmos"
RPPD = "onoise_n.xdut.xstage.xr1.nr1"


@pytest.fixture(scope="module")
def vectors():
    return noise.parse((CASES / "noise_kit_devices.out").read_text())


def rss(values):
    return math.sqrt(sum(value ** 2 for value in values))


# PARSING

def test_parse_values(vectors):
    assert vectors["frequency"] == 1e9
    assert vectors["onoise_spectrum"] == pytest.approx(3.414210e-09, rel=1e-9)
    assert vectors["onoise_rs"] == pytest.approx(8.422730e-10, rel=1e-9)
    assert vectors[RPPD + "_body thermal noise"] == pytest.approx(1.842566e-09, rel=1e-9)


def test_repeated_flicker_adds_as_power(vectors):
    assert vectors[MOS + "_flicker"] == pytest.approx(3.103140e-10, rel=1e-9)
    generators = [value for name, value in vectors.items() if name.startswith(MOS + "_")]
    assert rss(generators) == pytest.approx(vectors[MOS], rel=1e-5)


def test_rppd_generators_add_to_total(vectors):
    generators = [value for name, value in vectors.items() if name.startswith(RPPD + "_")]
    assert len(generators) == 6
    assert rss(generators) == pytest.approx(vectors[RPPD], rel=1e-5)


def test_last_frequency_wins():
    text = ("frequency = 1e9\nonoise_spectrum = 2e-9\nonoise_rs = 1e-9\n"
            "frequency = 2e9\nonoise_spectrum = 4e-9\n")
    vectors = noise.parse(text)
    assert vectors == {"frequency": 2e9, "onoise_spectrum": 4e-9}


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("frequency = 1e9\nonoise_rs = 1e-9\n", "onoise_spectrum is missing"),
    ("onoise_spectrum = 1.2e-9x\n", "garbled"),
    ("onoise_spectrum = nan\n", "finite"),
    ("onoise_spectrum = -1e-9\n", "non-negative"),
    ("Index   frequency       onoise_spectrum\n0\t1.0e9\t3.4e-9\n", "onoise_spectrum is missing"),
])
def test_bad_printout_fails(text, message):
    with pytest.raises(ValueError, match=message):
        noise.parse(text)


# DEVICE POWER AND SHARE

def test_device_power(vectors):
    assert noise.device_power(vectors, "xdut.xstage.xmi") == pytest.approx(2.349707e-09 ** 2, rel=1e-9)
    assert noise.device_power(vectors, "XDUT.XSTAGE.XR1") == pytest.approx(1.964220e-09 ** 2, rel=1e-9)
    assert noise.device_power(vectors, "xdut.xc1") == pytest.approx(2.793503e-11 ** 2, rel=1e-9)
    assert noise.device_power(vectors, "xdut.xstage.rb") == pytest.approx(1.251935e-09 ** 2, rel=1e-9)
    assert noise.device_power(vectors, "rs") == pytest.approx(8.422730e-10 ** 2, rel=1e-9)


def test_device_without_vector_fails(vectors):
    for path in ("xdut.xstage.vb", "xdut.xstage", "xdut.xmi", ""):
        with pytest.raises(ValueError):
            noise.device_power(vectors, path)
    with pytest.raises(ValueError, match="missing or empty"):
        noise.device_power({}, "rs")


def test_shares_add_to_total(vectors):
    paths = ["xdut.xc1", "xdut.xstage.xmi", "xdut.xstage.xr1", "xdut.xstage.rb", "rs"]
    shares = [noise.share_pct(vectors, path) for path in paths]
    assert sum(shares) == pytest.approx(100.0, abs=1e-3)
    assert shares[1] == pytest.approx(100 * (2.349707 / 3.414210) ** 2, rel=1e-9)


def test_share_of_fingers_adds_their_powers(vectors):
    pair = ["xdut.xstage.xmi", "xdut.xstage.rb"]
    expected = 100 * (2.349707e-09 ** 2 + 1.251935e-09 ** 2) / 3.414210e-09 ** 2
    assert noise.share_pct(vectors, pair) == pytest.approx(expected, rel=1e-6)
    assert noise.share_pct(vectors, pair[::-1]) == pytest.approx(expected, rel=1e-6)
    assert noise.share_pct(vectors, ["xdut.xstage.xmi"]) == noise.share_pct(vectors, "xdut.xstage.xmi")


def test_share_of_fingers_refuses_bad_lists(vectors):
    with pytest.raises(ValueError, match="no device paths"):
        noise.share_pct(vectors, [])
    with pytest.raises(ValueError, match="twice"):
        noise.share_pct(vectors, ["xdut.xstage.xmi", "XDUT.XSTAGE.XMI"])
    with pytest.raises(ValueError, match="no noise vector"):
        noise.share_pct(vectors, ["xdut.xstage.xmi", "xdut.xstage.xm9"])


def test_share_needs_total():
    with pytest.raises(ValueError, match="onoise_spectrum"):
        noise.share_pct({"onoise_rs": 1e-9}, "rs")


# NOISE FIGURE

def test_noise_figure(vectors):
    assert noise.noise_figure_db(2e-9, 1e-9) == pytest.approx(6.0206, abs=1e-4)
    assert noise.noise_figure_db(1e-9, 2e-9) == pytest.approx(-6.0206, abs=1e-4)
    source = noise.source_vector(vectors, "rs")
    assert source == pytest.approx(8.422730e-10, rel=1e-9)
    expected = 20 * math.log10(3.414210 / 0.8422730)
    assert noise.noise_figure_db(vectors["onoise_spectrum"], source) == pytest.approx(expected, abs=1e-6)


def test_bad_noise_figure_input_fails():
    for total, source in ((0.0, 1e-9), (1e-9, 0.0), (math.nan, 1e-9), (None, 1e-9), ("x", 1e-9)):
        with pytest.raises(ValueError):
            noise.noise_figure_db(total, source)
    with pytest.raises(ValueError, match="no output noise"):
        noise.source_vector({"onoise_spectrum": 1e-9, "onoise_rs": 0.0}, "rs")
