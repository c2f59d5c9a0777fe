import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import noise  # noqa: E402

RING = """** a three-stage starved ring, typed in for the test
.subckt dco_ring vtop vss en out
XMP1 n1 out vtop vtop sky130_fd_pr__pfet_01v8 L=0.3 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' m=1
XMN1 n1 out x1 vss sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1
XMN1E x1 en vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1
XMP2 n2 n1 vtop vtop sky130_fd_pr__pfet_01v8 L=0.3 W=4 nf=1
XMN2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1
XMP3 out n2 vtop vtop sky130_fd_pr__pfet_01v8 L=0.3 W=4 nf=1
XMN3 out n2 vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1
C1 n1 vss 4f m=1
.ends
"""


# NETLIST
def ring_devices():
    cells = noise.subcircuits(RING)
    devices = {}
    noise.flatten(cells, "dco_ring", "xring", {"vtop": "vtop", "vss": "vss", "en": "en", "out": "xring.out"}, devices)
    return devices


def test_flatten_maps_ports_and_keeps_terminals():
    devices = ring_devices()
    assert devices["xring.xmp1"] == ("xring.n1", "xring.out", "vtop")
    assert devices["xring.xmn1e"] == ("xring.x1", "en", "vss")
    assert len(devices) == 7


def test_stage_nodes_are_the_inverter_outputs():
    assert noise.stage_nodes(ring_devices()) == ["xring.n1", "xring.n2", "xring.out"]


def test_a_netlist_without_a_ring_raises():
    with pytest.raises(noise.NoiseError):
        noise.stage_nodes({})


# RAW FILES
def test_read_raw_of_a_small_file(tmp_path):
    text = ("Title: t\nDate: d\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 3\n"
            "No. Points: 2\nVariables:\n\t0\tfrequency\tfrequency grid=3\n\t1\tonoise.m.xring.xmp1.mp.id\tv\n"
            "\t2\tonoise.m.xring.xmp1.mp\tv\nValues:\n 0\t1.0e4\n\t2.0e-18\n\t3.0e-18\n 1\t1.0e5\n\t4.0e-18\n\t5.0e-18\n")
    path = tmp_path / "frozen.raw"
    path.write_text(text)
    vectors = noise.read_raw(path)
    assert list(vectors) == ["frequency", "onoise.m.xring.xmp1.mp.id", "onoise.m.xring.xmp1.mp"]
    assert vectors["frequency"] == pytest.approx([1e4, 1e5])
    assert vectors["onoise.m.xring.xmp1.mp.id"] == pytest.approx([2e-18, 4e-18])
    path.write_text(text.replace("Values:", "Nothing:"))
    with pytest.raises(noise.NoiseError):
        noise.read_raw(path)


# DECKS
def test_codes_from_drivers_or_ideal_sources():
    driven = noise.oscillator_lines("a", 6, 128, 1.8)
    ideal = noise.oscillator_lines("a", 6, 128, 1.8, drivers=False)
    assert "xdf7a df7a vss vss vdd vdd f7a sky130_fd_sc_hd__inv_1" in driven
    assert "vdf7a df7a 0 0" in driven and "vdf6a df6a 0 1.8" in driven
    assert "vdf7a f7a 0 1.8" in ideal and "vdf6a f6a 0 0" in ideal and "vdc2a c2a 0 1.8" in ideal
    assert not any("inv_1" in line for line in ideal)
    assert [line for line in driven if line.startswith("xdac")] == [line for line in ideal if line.startswith("xdac")]


# COMBINATION
class Flat:
    """An ISF of +1 on the ring nodes and -1 on vtop at every phase."""
    nodes = ["xring.n1", "xring.n2", "xring.out", "vtop"]
    points = np.arange(4) / 4

    def at(self, node, phase):
        return -1.0 if node == "vtop" else 1.0


def frames(levels):
    """Frozen-point frames with two generators of one ring device, at a low and a high frequency."""
    found = []
    for thermal, flicker in levels:
        found.append({"frequency": np.array([1e4, 1e9]),
                      "onoise.m.xring.xmn2.msky130_fd_pr__nfet_01v8": np.array([thermal + flicker, thermal]),
                      "onoise.m.xring.xmn2.msky130_fd_pr__nfet_01v8.id": np.array([thermal, thermal]),
                      "onoise.m.xring.xmn2.msky130_fd_pr__nfet_01v8.1overf": np.array([flicker, 0.0])})
    return found


def test_white_noise_averages_and_slow_noise_adds_coherently():
    # thermal on at half the points: the cycle mean, 1e-17; flicker on at half the points with one
    # sign: (mean of the root)^2, 0.25e-16
    levels = [(2e-17, 1e-16), (2e-17, 1e-16), (0.0, 0.0), (0.0, 0.0)]
    spectrum = noise.combine(frames(levels), ring_devices(), Flat(), 1e9)
    assert spectrum.sources["ring_thermal"] == pytest.approx([1e-17, 1e-17])
    assert spectrum.sources["ring_flicker"] == pytest.approx([0.25e-16, 0.0], abs=1e-30)
    assert spectrum.sources["bias"] == pytest.approx([0.0, 0.0])


def test_contributions_keep_only_the_leaves():
    vectors = frames([(1e-17, 2e-16)])[0]
    vectors["onoise.m.xring.xmn20.msky130_fd_pr__nfet_01v8"] = np.array([3e-17, 3e-17])
    vectors["onoise.m.xtdc.xmn1.msky130_fd_pr__nfet_01v8"] = np.array([1e-17, 1e-17])
    leaves = noise.contributions(vectors)
    assert sorted(leaves) == ["onoise.m.xring.xmn2.msky130_fd_pr__nfet_01v8.1overf",
                              "onoise.m.xring.xmn2.msky130_fd_pr__nfet_01v8.id",
                              "onoise.m.xring.xmn20.msky130_fd_pr__nfet_01v8"]
    assert leaves["onoise.m.xring.xmn2.msky130_fd_pr__nfet_01v8.1overf"][:3] == ("xring.xmn2", "ring", True)
    assert leaves["onoise.m.xring.xmn20.msky130_fd_pr__nfet_01v8"][:3] == ("xring.xmn20", "ring", False)


def test_combine_refuses_a_missing_generator():
    found = frames([(1e-17, 0.0)] * 4)
    del found[2]["onoise.m.xring.xmn2.msky130_fd_pr__nfet_01v8.1overf"]
    with pytest.raises(noise.NoiseError):
        noise.combine(found, ring_devices(), Flat(), 1e9)


def test_phase_density_divides_by_the_frequency_squared():
    spectrum = noise.Spectrum(np.array([1e4, 1e6, 1e8]), {"ring_thermal": np.full(3, 4e-17)}, 1.2e9)
    assert spectrum.phase_density("ring_thermal", 1e6) == pytest.approx(4e-17 / (2 * np.pi * 1e6) ** 2)
    assert spectrum.density("ring_thermal", 3e5) == pytest.approx(4e-17)


# SEQUENCES AND INTEGRATION
def test_white_sequence_has_the_density_asked_for():
    rng = np.random.default_rng(3)
    rate = 100e6
    values = noise.synthesise(lambda f: np.full_like(f, 2e-17), 1 << 16, rate, rng)
    assert np.var(values) == pytest.approx(2e-17 * rate / 2, rel=0.03)


def test_shaped_sequence_puts_its_power_where_asked():
    rng = np.random.default_rng(4)
    rate = 50e6
    values = noise.synthesise(lambda f: np.where(f < 1e6, 1e-20, 0.0), 1 << 16, rate, rng)
    frequency, density = noise.time_density(values, rate)
    assert noise.integrate_band(frequency, density, (1e4, 1e6)) ** 2 == pytest.approx(1e-20 * 1e6, rel=0.1)
    assert noise.integrate_band(frequency, density, (2e6, 25e6)) ** 2 < 0.01 * 1e-20 * 1e6


def test_jitter_of_a_known_tone():
    # a 1 ps amplitude sine at 3 MHz holds 0.707 ps rms; a tone at 50 kHz is outside the band
    rate = 50e6
    times = np.arange(1 << 16) / rate
    inside = 1e-12 * np.sin(2 * np.pi * 3e6 * times)
    frequency, density = noise.time_density(inside, rate)
    assert noise.integrate_band(frequency, density) == pytest.approx(1e-12 / np.sqrt(2), rel=0.02)
    outside = 1e-12 * np.sin(2 * np.pi * 50e3 * times)
    frequency, density = noise.time_density(outside, rate)
    assert noise.integrate_band(frequency, density) < 0.1e-12


def test_bad_sequences_raise():
    rng = np.random.default_rng(1)
    with pytest.raises(ValueError):
        noise.synthesise(lambda f: np.ones_like(f), 1000, 1e8, rng)
    with pytest.raises(ValueError):
        noise.synthesise(lambda f: np.full_like(f, np.nan), 1024, 1e8, rng)
    with pytest.raises(ValueError):
        noise.time_density(np.zeros(100))
    with pytest.raises(ValueError):
        noise.integrate_band(np.array([1e6, 1e7]), np.array([1.0, 1.0]))
