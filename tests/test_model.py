import json
import math
import shutil
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np
import pytest

from hantap import measure, model, yield_sweep

T0 = 300.15
VT27 = model.BOLTZMANN * T0 / model.CHARGE
CASES = Path(__file__).parent / "cases" / "model"
TAPS = tuple((30e3 - 400.0 * code, 0.0, 0.0) for code in range(measure.CODES))
PTAT = tuple(model.kelvin(temp) / T0 for temp in model.BLOCK_TEMPS)


def ideal_npn(**changes):
    values = dict(log_is=-39.0, n=1.0, n_tc=0.0, xti=3.0, eg=1.11, beta=1e9, xtb=0.0)
    values.update(changes)
    return model.Npn(**values)


def ideal_parameters(npn=None, r2=110e3, rx=0.0, ry=1e15, taps=TAPS):
    temps = (-40.0, 27.0, 125.0)
    mirror = model.Mirror(temps=temps, ratio_a=(1.0,) * 3, ratio_out=(2.0,) * 3, out_slope=0.0, vref_ref=1.2,
                          vg=(2.4,) * 3, vg_slope=0.0, current_ref=2e-6)
    ota = model.Ota(temps=temps, offset=(0.0,) * 3, gain=(1e12,) * 3, noise_1k=1e-7)
    resistors = model.Resistors(rk=taps, r2=(r2, 0.0, 0.0), rx=(max(rx, 1e-9), 0.0, 0.0), ry=(ry, 0.0, 0.0))
    return model.Parameters(npn=npn or ideal_npn(), resistors=resistors, mirror=mirror, ota=ota)


def covariance(sigma, law=(1.0, 1.0, 1.0)):
    """Fully correlated deviations of sigma at 27 C, scaled by law at the three temperatures."""
    return tuple(tuple(sigma * sigma * row * column for column in law) for row in law)


def spread(**changes):
    sigmas = dict(delta_vbe=1e-3, vbe3=1e-3, r2_rk=1e-3, rx_ry=1e-3, offset=4e-4, ratio_a=3e-3, ratio_out=3e-3)
    sigmas.update(changes)
    return model.Spread(temps=model.BLOCK_TEMPS, samples=50,
                        **{name: covariance(sigma) for name, sigma in sigmas.items()})


def trimmed_pair(name, law):
    """The nominal part and one with a draw of name, both trimmed to the nominal's code 8 at 27 C.

    The draw is sized so that the part's branch current at code 7 equals the nominal's at
    code 8 at 27 C: x = VT ln 8 (Rk7 / Rk8 - 1), about 0.80 mV.
    """
    parameters = ideal_parameters()
    vdes = model.vref(parameters, 8, 27.0)
    size = VT27 * math.log(8) * (TAPS[7][0] / TAPS[8][0] - 1)
    part = model.Part(**{name: tuple(size * factor for factor in law)})
    return model.trimmed(parameters, vdes), model.trimmed(parameters, vdes, part), size, vdes


# KNOWN ANSWERS

def test_delta_vbe_of_the_pair_at_27_c():
    npn = ideal_npn()
    current = 2e-6
    delta = npn.vbe(current / model.Q1_UNITS, 27.0) - npn.vbe(current / model.Q2_UNITS, 27.0)
    assert delta == pytest.approx(VT27 * math.log(8), rel=1e-9)
    assert delta == pytest.approx(53.78e-3, abs=0.01e-3)


def test_saturation_law_holds_vbe_at_a_fixed_current_falling_with_temperature():
    npn = ideal_npn()
    assert npn.vbe(1e-7, -40.0) > npn.vbe(1e-7, 27.0) > npn.vbe(1e-7, 125.0)
    assert npn.log_saturation(27.0) == pytest.approx(-39.0)


def test_q3_takes_its_share_of_i3_less_the_divider_current():
    # By hand: I3 = 4 uA and Ry = 1 MOhm with VBE3 = 0.6 V leave IE3 = 3.4 uA, 0.425 uA a unit.
    log_is = math.log(0.425e-6) - 0.6 / VT27
    parameters = ideal_parameters(npn=ideal_npn(log_is=log_is), r2=110e3, rx=160e3, ry=1e6)
    vref = model.output_stack(parameters, 4e-6, 27.0)
    assert vref == pytest.approx(0.6 + 160e3 * 0.6 / 1e6 + 4e-6 * 110e3, abs=1e-9)

    # Q3 run at the whole I3 would sit VT ln(4/3.4) higher, a 4 mV error before the divider's gain.
    at_whole_current = ideal_npn(log_is=log_is).vbe(4e-6 / model.Q3_UNITS, 27.0)
    assert at_whole_current - 0.6 == pytest.approx(VT27 * math.log(4 / 3.4), rel=1e-9)


def test_base_current_of_q3_runs_through_rx():
    log_is = math.log(0.425e-6) - 0.6 / VT27
    high_gain = ideal_parameters(npn=ideal_npn(log_is=log_is), rx=160e3, ry=1e6)
    low_gain = ideal_parameters(npn=ideal_npn(log_is=log_is, beta=99.0), rx=160e3, ry=1e6)
    difference = model.output_stack(low_gain, 4e-6, 27.0) - model.output_stack(high_gain, 4e-6, 27.0)
    assert difference == pytest.approx(160e3 * 3.4e-6 / 100.0, rel=1e-6)


def test_vref_against_code_for_a_synthetic_set():
    parameters = ideal_parameters()
    npn = parameters.npn
    got = model.vref_codes(parameters, 27.0)
    for code in range(measure.CODES):
        current = VT27 * math.log(8) / TAPS[code][0]
        vbe3 = VT27 * (math.log(2 * current / model.Q3_UNITS) - npn.log_is)
        assert got[code] == pytest.approx(vbe3 + 2 * current * 110e3, abs=1e-8)
    assert np.all(np.diff(got) > 0)


def test_offset_raises_the_current_by_its_share_of_delta_vbe():
    parameters = ideal_parameters()
    offset = 1e-3
    shifted = replace(parameters, ota=replace(parameters.ota, offset=(offset,) * 3))
    current = model.branch_current(shifted, 8, 27.0)
    assert current == pytest.approx((VT27 * math.log(8) + offset) / TAPS[8][0], rel=1e-9)


# TEMPERATURE LAWS

@pytest.mark.parametrize("name", ["delta_vbe", "offset"])
def test_draw_in_proportion_to_t_leaves_the_trimmed_drift_unchanged(name):
    # The part's current at code 7 is then the nominal's at code 8 at every temperature.
    (code, error, drift), (part_code, part_error, part_drift), _, _ = trimmed_pair(name, PTAT)
    assert (code, part_code) == (8, 7)
    assert error == pytest.approx(0.0, abs=1e-6) and part_error == pytest.approx(0.0, abs=1e-6)
    assert part_drift == pytest.approx(drift, abs=1e-4)


@pytest.mark.parametrize("name", ["delta_vbe", "offset"])
def test_constant_draw_adds_its_slope_after_trim(name):
    # By hand: a constant x against the PTAT x T/T0 leaves x (1 - T/T0) at the loop input,
    # which reaches Vref through G = dVref/dVin = (2 R2 + VT/I) / Rk7, with VT/I = Rk8 / ln 8
    # for Q3 at 2I. Both curves fall from -40 to 125 C, so the box grows by G x 165 / T0, and
    # the drift by G x / (T0 Vdes) = 8.562 * 0.8028 mV / (300.15 K * 1.0751 V) = 21.30 ppm/C.
    (_, _, drift), (part_code, part_error, part_drift), size, vdes = trimmed_pair(name, (1.0, 1.0, 1.0))
    gain = (2 * 110e3 + TAPS[8][0] / math.log(8)) / TAPS[7][0]
    expected = 1e6 * gain * size / (T0 * vdes)
    assert expected == pytest.approx(21.30, abs=0.01)
    assert part_code == 7 and part_error == pytest.approx(0.0, abs=1e-6)
    assert part_drift - drift == pytest.approx(expected, rel=1e-3)


def test_part_follows_its_law_between_the_draws():
    part = model.Part(delta_vbe=tuple(1e-3 * factor for factor in PTAT), offset=(2e-4, 2e-4, 2e-4),
                      r2_rk=(1e-3, 0.0, 1e-3))
    for temp in (-40.0, -3.5, 27.0, 80.0, 125.0):
        deviation = part.at(temp)
        assert deviation.delta_vbe == pytest.approx(1e-3 * model.kelvin(temp) / T0, rel=1e-12)
        assert deviation.offset == pytest.approx(2e-4, rel=1e-12)
    assert part.at(27.0).r2_rk == pytest.approx(0.0, abs=1e-18)
    cold_weight = (76 - 27) * (76 - 125) / ((-40 - 27) * (-40 - 125))
    hot_weight = (76 + 40) * (76 - 27) / ((125 + 40) * (125 - 27))
    through_ends = cold_weight + hot_weight
    assert part.at(76.0).r2_rk == pytest.approx(1e-3 * through_ends, rel=1e-12)


def test_law_read_from_draws():
    rng = np.random.default_rng(5)
    count = 40
    scale = rng.standard_normal(count)
    kelvin = np.array([model.kelvin(temp) for temp in model.BLOCK_TEMPS])
    nominal = np.array([0.0594, 0.0538, 0.0467])
    draws = {name: np.outer(1.0 + 2e-3 * rng.standard_normal(count), [1.0, 1.02, 1.05])
             for name in ("r2_rk", "rx_ry", "ratio_a", "ratio_out")}
    draws["delta_vbe"] = nominal + 1e-3 * np.outer(scale, kelvin / T0)
    draws["vbe3"] = 0.65 + np.outer(1e-3 * scale, [1.0, 1.0, 1.0])
    draws["offset"] = 1e-4 + np.outer(4e-4 * rng.standard_normal(count), [1.0, 1.0, 1.0])
    spread = model.spread_from_draws(model.BLOCK_TEMPS, draws)

    assert spread.samples == count
    assert spread.law("delta_vbe") == pytest.approx(PTAT, rel=1e-9)
    assert spread.law("vbe3") == pytest.approx((1.0, 1.0, 1.0), rel=1e-9)
    assert spread.law("r2_rk") == pytest.approx((1.0, 1.0, 1.0), rel=1e-9)
    assert spread.sigma("delta_vbe")[1] == pytest.approx(1e-3 * np.std(scale, ddof=1), rel=1e-9)
    share = draws["r2_rk"][:, 0] / np.mean(draws["r2_rk"][:, 0])
    assert spread.sigma("r2_rk") == pytest.approx([np.std(share, ddof=1)] * 3, rel=1e-9)


def test_drawn_parts_keep_the_law_and_the_sigma():
    ptat = replace(spread(), delta_vbe=covariance(1e-3, PTAT))
    parts = model.draw_parts(ptat, 4000, seed=11)
    delta = np.array([part.delta_vbe for part in parts])
    offset = np.array([part.offset for part in parts])
    assert delta[:, 2] == pytest.approx(delta[:, 1] * PTAT[2], rel=1e-9, abs=1e-15)
    assert delta[:, 0] == pytest.approx(delta[:, 1] * PTAT[0], rel=1e-9, abs=1e-15)
    assert np.std(delta[:, 1]) == pytest.approx(1e-3, rel=0.05)
    assert offset[:, 0] == pytest.approx(offset[:, 2], rel=1e-9)
    assert np.std(offset[:, 1]) == pytest.approx(4e-4, rel=0.05)


# ORDER

def test_model_error_takes_the_worst_code_in_either_order():
    model_vref = np.linspace(1.15, 1.24, 16)
    transistors = model_vref + np.r_[np.zeros(15), 1.5e-3]
    assert model.model_error_mv(model_vref, transistors) == pytest.approx(1.5)
    assert model.model_error_mv(model_vref[::-1], transistors[::-1]) == pytest.approx(1.5)


def test_block_temperatures_in_either_order():
    forward = model.Ota(temps=(-40.0, 27.0, 125.0), offset=(1e-6, 2e-6, 4e-6), gain=(1e5,) * 3, noise_1k=1e-7)
    backward = model.Ota(temps=(125.0, 27.0, -40.0), offset=(4e-6, 2e-6, 1e-6), gain=(1e5,) * 3, noise_1k=1e-7)
    for temp in (-40.0, 0.0, 27.0, 80.0, 125.0):
        assert forward.at("offset", temp) == backward.at("offset", temp)


def test_worst_part_does_not_depend_on_the_draw_order():
    parameters = ideal_parameters()
    parts = model.draw_parts(spread(), 6, seed=3)
    forward = [model.trimmed(parameters, 1.2, part)[2] for part in parts]
    backward = [model.trimmed(parameters, 1.2, part)[2] for part in parts[::-1]]
    assert max(forward) == max(backward)


# REFUSED SETS

def test_zero_spread_is_refused():
    with pytest.raises(ValueError, match="zero spread in delta_vbe"):
        spread(delta_vbe=0.0)
    with pytest.raises(ValueError, match="zero spread in offset, ratio_out"):
        spread(offset=0.0, ratio_out=0.0)
    hot_only = ((0.0, 0.0, 0.0), (0.0, 0.0, 0.0), (0.0, 0.0, 1e-6))
    with pytest.raises(ValueError, match="zero spread in vbe3"):
        replace(spread(), vbe3=hot_only)


@pytest.mark.parametrize("temps, message", [
    ((-40.0, 125.0), "needs each draw at 3 temperatures, got 2"),
    ((27.0, -40.0, 125.0), "not in rising order"),
    ((-40.0, 125.0, 27.0), "not in rising order"),
    ((-40.0, 27.0, 27.0), "not in rising order"),
])
def test_draws_at_two_temperatures_or_out_of_order_are_refused(temps, message):
    values = tuple(1e-3 for _ in temps)
    with pytest.raises(ValueError, match=message):
        model.Part(temps=temps, delta_vbe=values, vbe3=values, r2_rk=values, rx_ry=values, offset=values,
                   ratio_a=values, ratio_out=values)
    draws = {name: np.outer(1.0 + 1e-3 * np.arange(5), np.ones(len(temps))) for name in model.TERMS}
    with pytest.raises(ValueError, match=message):
        model.spread_from_draws(temps, draws)
    with pytest.raises(ValueError, match=message):
        replace(spread(), temps=temps)


def test_a_draw_missing_a_temperature_is_refused():
    draws = {name: np.ones((5, 3)) + 1e-3 * np.arange(5)[:, None] for name in model.TERMS}
    draws["offset"] = [[1e-4, 2e-4, 3e-4]] * 4 + [[1e-4, 2e-4]]
    with pytest.raises(ValueError, match="draws of offset: every draw needs a value at each of 3 temperatures"):
        model.spread_from_draws(model.BLOCK_TEMPS, draws)


def test_a_part_outside_its_draws_is_refused():
    with pytest.raises(ValueError, match="130 C lies outside the draws' -40 to 125 C"):
        model.NOMINAL.at(130.0)


@pytest.mark.parametrize("matrix, message", [
    (((1e-6, 2e-7, 0.0), (0.0, 1e-6, 0.0), (0.0, 0.0, 1e-6)), "not symmetric"),
    (((1e-6, 2e-6, 0.0), (2e-6, 1e-6, 0.0), (0.0, 0.0, 1e-6)), "negative eigenvalue"),
    (((1e-6, 0.0), (0.0, 1e-6)), "3 by 3 covariance"),
    (((1e-6, 0.0, 0.0), (0.0, math.nan, 0.0), (0.0, 0.0, 1e-6)), "non-finite"),
])
def test_garbled_covariance_is_refused(matrix, message):
    with pytest.raises(ValueError, match=message):
        replace(spread(), offset=matrix)


@pytest.mark.parametrize("changes", [{"n": math.nan}, {"beta": "high"}, {"eg": None}, {"n": 3.0}])
def test_garbled_npn_parameters_fail(changes):
    with pytest.raises(ValueError):
        ideal_npn(**changes)


def test_missing_tap_fails():
    with pytest.raises(ValueError, match="15 tap resistances"):
        ideal_parameters(taps=TAPS[:15])


def test_round_trip_and_missing_keys():
    parameters = ideal_parameters()
    record = json.loads(json.dumps(asdict(parameters)))
    assert model.parameters_from(record) == parameters

    del record["ota"]["gain"]
    with pytest.raises(ValueError, match="ota: expected the keys"):
        model.parameters_from(record)
    with pytest.raises(ValueError, match="expected the blocks"):
        model.parameters_from({"npn": {}})
    with pytest.raises(ValueError, match="spread: expected the keys"):
        model.spread_from({"delta_vbe": 1e-3})

    drawn = spread()
    assert model.spread_from(json.loads(json.dumps(asdict(drawn)))) == drawn


def test_garbled_value_in_a_record_fails():
    record = json.loads(json.dumps(asdict(ideal_parameters())))
    record["mirror"]["ratio_out"][1] = "2.0x"
    with pytest.raises(ValueError):
        model.parameters_from(record)


# AGAINST THE TRANSISTORS

def seed_run(folder, csv_text=None, skip=None, printed=None):
    """A signoff run folder with values.csv and one command.log a sample, as a 20-seed drift run leaves them."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    source = CASES / "drift_seeds_values.csv"
    if csv_text is None:
        shutil.copy(source, spec / "values.csv")
    else:
        (spec / "values.csv").write_text(csv_text)
    for line in source.read_text().splitlines():
        fields = line.strip().split(",")
        if fields[0] == "drift_mismatch" and fields[1].startswith("tt sample "):
            sample = int(fields[1].split()[-1])
            if sample == skip:
                continue
            run = spec / "drift" / f"tt_sample_{sample}"
            run.mkdir(parents=True)
            value = printed if printed is not None and sample == 1 else fields[2]
            (run / "command.log").write_text(f"trim_code = 7\ndrift_ppm = {value}\ndrift_untrimmed_ppm = 9.1\n")
    return folder


def test_seed_drifts_of_a_run(tmp_path):
    values = yield_sweep.seed_drifts(seed_run(tmp_path))
    assert sorted(values) == list(range(1, 21))
    assert values[1] == 22.0 and values[3] == 34.0
    assert sorted(values.values()) == [15.0 + k for k in range(20)]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("row,where,value", "row,where,figure"), "expected the header"),
    (lambda text: text.replace("tt sample 4,15,", "tt sample 4,1.5e,"), "'1.5e' is not a number"),
    (lambda text: text.replace("tt sample 4,15,", "tt sample 4,nan,"), "non-finite"),
    (lambda text: text.replace("tt sample 4,", "tt sample 3,"), "sample 3 given twice"),
    (lambda text: text.replace("tt sample 4,15,ppm/C", "tt sample 4,15,ppm/C,extra"), "6 fields"),
    (lambda text: text.replace("tt sample 4,", "tt,"), "expected 'CORNER sample N'"),
    (lambda text: text.replace("tt sample 4,15,ppm/C", "tt sample 4,15,ppm"), "unit 'ppm'"),
    (lambda text: "\n".join(line for line in text.splitlines() if "tt sample 20," not in line), "19 values"),
    (lambda text: text + "drift_mismatch,tt sample 21,30,ppm/C,schematic\n", "21 values"),
])
def test_garbled_seed_run_fails(tmp_path, edit, message):
    text = (CASES / "drift_seeds_values.csv").read_text()
    with pytest.raises(ValueError, match=message):
        yield_sweep.seed_drifts(seed_run(tmp_path, csv_text=edit(text)))


def test_seed_run_without_its_files_fails(tmp_path):
    with pytest.raises(ValueError, match="values.csv: no such file"):
        yield_sweep.seed_drifts(tmp_path)
    with pytest.raises(ValueError, match="tt_sample_5/command.log: no such file"):
        yield_sweep.seed_drifts(seed_run(tmp_path / "skipped", skip=5))
    with pytest.raises(ValueError, match="drift_ppm = 23.0 against 22.0"):
        yield_sweep.seed_drifts(seed_run(tmp_path / "disagreeing", printed="23.0"))


def test_seeds_placed_on_the_model():
    # The model's parts at 0.05 to 50 ppm/C in steps of 0.05 put the median at 25.025, and
    # the share at or below a value v at v / 50.
    drifts = np.arange(1, 1001) / 20.0
    seeds = [15.0 + k for k in range(20)]
    placed = yield_sweep.placement(drifts, seeds)
    assert placed["median_ppm"] == pytest.approx(25.025)
    assert placed["band_ppm"] == (20.0, 29.0)
    assert placed["median_in_band"]
    assert placed["percentiles"][0] == pytest.approx(30.0) and placed["percentiles"][-1] == pytest.approx(68.0)
    assert placed["above_p99"] == 0

    backward = yield_sweep.placement(drifts[::-1], seeds[::-1])
    assert backward["band_ppm"] == placed["band_ppm"]
    assert list(backward["percentiles"]) == list(placed["percentiles"])


@pytest.mark.parametrize("shift, inside", [(0.0, True), (5.0, True), (5.1, False), (-3.95, True), (-4.0, False)])
def test_median_against_the_band_on_either_side(shift, inside):
    # The band of seeds 15 + k + shift runs from 20 + shift to 29 + shift about the median 25.025.
    drifts = np.arange(1, 1001) / 20.0
    placed = yield_sweep.placement(drifts, [15.0 + k + shift for k in range(20)])
    assert placed["median_in_band"] is inside


def test_seeds_in_the_tail_are_counted():
    drifts = np.arange(1, 1001) / 20.0
    seeds = [15.0 + k for k in range(18)] + [49.9, 60.0]
    assert yield_sweep.placement(drifts, seeds)["above_p99"] == 2
    low = [0.2, 0.45] + [15.0 + k for k in range(18)]
    placed = yield_sweep.placement(drifts, low)
    assert placed["below_p1"] == 2 and placed["above_p99"] == 0
    assert placed["model_lowest_ppm"] == pytest.approx(0.05)


def test_nominal_drift_of_a_seed_run(tmp_path):
    assert yield_sweep.nominal_drift(seed_run(tmp_path / "run")) == pytest.approx(8.10453)
    text = (CASES / "drift_seeds_values.csv").read_text().replace("drift,tt,", "drift,slow,")
    with pytest.raises(ValueError, match="0 values of drift at tt"):
        yield_sweep.nominal_drift(seed_run(tmp_path / "no_tt", csv_text=text))


@pytest.mark.parametrize("seeds, message", [
    ([15.0 + k for k in range(19)], "19 seed values"),
    ([15.0 + k for k in range(21)], "21 seed values"),
    ([15.0 + k for k in range(19)] + [math.nan], "non-finite"),
])
def test_wrong_seed_count_or_value_fails(seeds, message):
    with pytest.raises(ValueError, match=message):
        yield_sweep.placement(np.arange(1, 1001) / 20.0, seeds)


def test_trim_reach_on_the_nominal_codes():
    # Codes 6 mV apart from 1.152 V put code 8 at 1.2 V, so a part may read 42 + 3 mV low
    # or 48 + 3 mV high and still trim to within half a step of 1.2 V.
    codes = 1.152 + 6e-3 * np.arange(16)
    low, high = yield_sweep.trim_reach_mv(codes, 1.2)
    assert (low, high) == (pytest.approx(45.0), pytest.approx(51.0))
    with pytest.raises(ValueError, match="no trim range"):
        yield_sweep.trim_reach_mv(codes[::-1], 1.2)
