import math
from pathlib import Path

import numpy as np
import pytest

from hantap import model, model_bench

CASES = Path(__file__).parent / "cases" / "model"


# NETLIST PARTS

def test_a_core_with_few_resistors_fails():
    text = (CASES / "core_extracted.spice").read_text()
    with pytest.raises(ValueError, match="found 9 rppd instances"):
        model_bench.core_resistors(text)


def test_core_resistors_of_a_full_core():
    text = (CASES / "core_extracted.spice").read_text()
    extra = "\n".join(f"XE{i} VSS VSS VSS rppd l=4.1u w=4u" for i in range(12))
    subckt = model_bench.core_resistors(text.replace(".ends hantap_core", extra + "\n.ends hantap_core", 1))
    lines = subckt.splitlines()
    assert lines[0].split()[:4] == [".subckt", "core_resistors", "vref", "n"]
    assert lines[-1] == ".ends core_resistors"
    body = lines[1:-1]
    assert len(body) == 21
    assert "X2 n bq3 VSS rppd l=38.5u w=1u" in body
    assert not any("npn13g2" in line or "nmos" in line or line.startswith("C") for line in body)


def test_missing_core_fails():
    with pytest.raises(ValueError, match="no subcircuit hantap_core"):
        model_bench.core_resistors(".subckt hantap_mirror A\n.ends\n")


def test_mismatch_header_exchanges_five_sections_and_the_seed():
    text = model_bench.mismatch_header((CASES / "header_tt.spice").read_text(), 17)
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text and "hbt_typ_mismatch" in text
    assert "cap_typ_mismatch" in text and "dio_tt\n" in text
    assert "seed=17 " in text and "seed=1 " not in text


def test_mismatch_header_without_a_seed_fails():
    text = (CASES / "header_tt.spice").read_text().replace("seed=1 ", "")
    with pytest.raises(ValueError, match="no seed"):
        model_bench.mismatch_header(text, 3)


def test_mismatch_header_of_another_kit_fails():
    text = (CASES / "header_tt.spice").read_text().replace("cornerHBT", "nokit_hbt")
    with pytest.raises(ValueError, match="five model sections"):
        model_bench.mismatch_header(text, 3)


# FITS

def test_npn_fit_recovers_a_known_unit():
    truth = model.Npn(log_is=-39.0, n=1.02, n_tc=1.5e-4, xti=4.0, eg=1.0, beta=600.0, xtb=-1.5)
    temps = np.arange(-40.0, 126.0, 15.0)
    vbe = np.arange(0.35, 0.8501, 0.005)
    emitter = np.array([[math.exp(v / (truth.emission(t) * model.thermal_voltage(t)) + truth.log_saturation(t))
                         for v in vbe] for t in temps])
    gain = np.array([truth.gain(t) for t in temps])[:, None]
    collector = emitter * gain / (gain + 1)
    base = emitter / (gain + 1)
    fitted = model_bench.fit_npn(vbe, emitter, collector, base, temps)
    for temp in (-40.0, 27.0, 125.0):
        for current in (25e-9, 0.25e-6, 0.5e-6):
            assert fitted.vbe(current, temp) == pytest.approx(truth.vbe(current, temp), abs=20e-6)
        assert fitted.gain(temp) == pytest.approx(truth.gain(temp), rel=1e-3)


def test_quadratic_fit_about_27_c():
    temps = np.array([-40.0, 27.0, 125.0, 60.0])
    values = 1e4 * (1 + 2e-4 * (temps - 27) + 4e-7 * (temps - 27) ** 2)
    r0, tc1, tc2 = model_bench.fit_quadratic(temps, values)
    assert (r0, tc1, tc2) == pytest.approx((1e4, 2e-4, 4e-7), rel=1e-6)
    with pytest.raises(ValueError, match="non-positive"):
        model_bench.fit_quadratic(temps, -values)


def test_zero_crossing_by_interpolation():
    vin = np.linspace(-1e-3, 1e-3, 201)
    current = 2e-6 * (vin - 123e-6)
    assert model_bench.zero_crossing(vin, current, "case") == pytest.approx(123e-6, abs=1e-12)
    assert model_bench.zero_crossing(vin[::-1], current[::-1], "case") == pytest.approx(123e-6, abs=1e-12)


def test_zero_crossing_must_be_single():
    vin = np.linspace(-1e-3, 1e-3, 201)
    with pytest.raises(ValueError, match="changes sign 0 times"):
        model_bench.zero_crossing(vin, np.ones_like(vin), "case")
    with pytest.raises(ValueError, match="changes sign 2 times"):
        model_bench.zero_crossing(vin, vin ** 2 - 1e-7, "case")


# MISMATCH RUNS

class RecordingSession:
    def __init__(self):
        self.runs = []

    def deck(self, title, circuit, control):
        return f"{title}\n{circuit}\n.control\n{control}\n.endc"

    def run(self, name, text):
        self.runs.append((name, text))
        return f"log of {name}"


def test_each_temperature_runs_its_own_deck_in_rising_order():
    session = RecordingSession()
    logs = model_bench.each_temperature(session, "mismatch_npn", "npn", lambda temp: f"I1 0 a {temp:g}u", "op")
    assert logs == ["log of mismatch_npn_m40", "log of mismatch_npn_27", "log of mismatch_npn_125"]
    for (_, text), temp in zip(session.runs, (-40, 27, 125)):
        assert f"I1 0 a {temp}u" in text
        assert f".control\noption temp = {temp}\nop" in text


def test_ota_draw_sweeps_27_c_whole_and_the_ends_in_its_window():
    levels = {temp: {"va": 0.6 + temp * 1e-4, "vref": 1.2} for temp in model.BLOCK_TEMPS}
    mirror = model.Mirror(temps=model.BLOCK_TEMPS, ratio_a=(1.0,) * 3, ratio_out=(2.0,) * 3, out_slope=0.0,
                          vref_ref=1.2, vg=(2.41, 2.43, 2.47), vg_slope=0.0, current_ref=2e-6)
    lines = model_bench.ota_draw_control(levels, mirror, "draw").splitlines()
    temps = [line.split("=")[1].strip() for line in lines if line.startswith("option temp")]
    assert temps == ["27", "-40", "125"]
    sweeps = [line for line in lines if line.startswith("dc VIN")]
    assert sweeps == ["dc VIN -0.005 0.005 1e-05", "dc VIN $low $high 1e-05", "dc VIN $low $high 1e-05"]
    assert "let low = crossing - 0.001" in lines and "let high = crossing + 0.001" in lines
    assert lines.index("meas dc crossing when i(VG0)=0") < lines.index(sweeps[1])
    assert "alter VG0 dc = 2.410000" in lines and "alter VA0 dc = 0.612500" in lines
    assert [line.split()[1] for line in lines if line.startswith("wrdata")] == \
        ["draw_27.txt", "draw_m40.txt", "draw_125.txt"]
