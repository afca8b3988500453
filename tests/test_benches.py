import subprocess

import numpy as np
import pytest

from hantap import benches, measure, spice

CASES = "tests/cases"


# PINS

def test_bits_of_code_8_and_7():
    assert benches.bits(8) == [0, 0, 0, 1]
    assert benches.bits(7) == [1, 1, 1, 0]


def test_code_walk_flips_every_pin_at_its_edge(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.08")
    text = benches.code_walk([8, 7, 8], 80, 20)
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("VTRIM")}
    assert set(sources) == {"VTRIM0", "VTRIM1", "VTRIM2", "VTRIM3"}
    assert "80u 1.08 80.1u 0 100u 0 100.1u 1.08" in sources["VTRIM3"]
    for bit in range(3):
        assert "80u 0 80.1u 1.08 100u 1.08 100.1u 0" in sources[f"VTRIM{bit}"]


def test_code_walk_needs_vddd(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    assert "nan" in benches.code_walk([0, 1], 80, 20)


# SOLUTION CHECKS

def test_supply_check_refuses_a_solution_at_zero_volts(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    benches.check_supply("vdd_check = 3.3\n")
    with pytest.raises(RuntimeError, match="VDD at 0.0 V"):
        benches.check_supply("vdd_check = 0\n")
    with pytest.raises(ValueError):
        benches.check_supply("vdd_check = \n")


def test_nodesets_leave_out_nodes_inside_kit_devices():
    assert spice.device_node(".ic v(xdut.xota.xrz.dt) = 0")
    assert spice.device_node(".ic v(xdut.xcore.xq1_0.s1) = 0.1")
    assert not spice.device_node(".ic v(xdut.vg) = 2.4")
    assert not spice.device_node(".ic v(xdut.xcore.t1) = 0.65")


def test_a_transient_operating_point_fails_the_run():
    assert spice.ERRORS.search("Warning: source stepping failed\nNote: Transient op started\n")
    assert spice.ERRORS.search("Error: Transient op failed, timestep too small\n")
    assert not spice.ERRORS.search("Note: Starting source stepping\nNote: Source stepping completed\n")


def test_nodesets_leave_out_the_core():
    assert spice.core_node(".ic v(xdut.xcore.net_9_775_56_98) = 0.0016")
    assert spice.core_node(".ic v(xdut.xcore.t1) = 0.65")
    assert not spice.core_node(".ic v(xdut.xota.out1) = 1.1")
    assert not spice.core_node(".ic v(xdut.tap) = 0.48")


# FLIP

@pytest.mark.parametrize("vref, flipped", [
    ([1.2000, 1.1954, 1.2000], 1.0),    # one step down and back
    ([1.2000, 1.2000, 1.2000], 0.0),    # no shifter moved
    ([1.2000, 1.2046, 1.2000], 0.0),    # moved up, a wrong code
    ([1.2000, 1.1800, 1.2000], 0.0),    # several codes down
    ([1.2000, 1.1954, 1.2046], 0.0),    # did not come back
])
def test_flip_figures(vref, flipped):
    assert benches.flip_figures(vref)["flipped"] == flipped


def test_flip_step_has_its_sign():
    figures = benches.flip_figures([1.2000, 1.1954, 1.2000])
    assert figures["step_down_mv"] == pytest.approx(4.6)
    assert benches.flip_figures([1.1954, 1.2000, 1.1954])["step_down_mv"] == pytest.approx(-4.6)


# LOOP GAIN

def test_tian_loop_gain_of_a_known_loop(tmp_path):
    deck = open(f"{CASES}/tian_loop.sp").read().rstrip()
    control = benches.tian_control("vloop", "iloop", "x", start="1", stop="10meg")
    (tmp_path / "loop.sp").write_text(f"{deck}\n.control\n{control}\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True)
    figures = benches.loop_figures(result.stdout)

    frequency = np.logspace(0, 7, 200001)
    gain = 100 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e5) * (1 + 1j * frequency / 1e6))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossing = np.argmin(np.abs(np.abs(gain) - 1))
    inversion = np.argmin(np.abs(phase + 180))
    assert figures["loop_gain_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["crossover_hz"] == pytest.approx(frequency[crossing], rel=0.01)
    assert figures["pm_deg"] == pytest.approx(180 + phase[crossing], abs=0.5)
    assert figures["gain_margin_db"] == pytest.approx(-20 * np.log10(np.abs(gain[inversion])), abs=0.2)


def test_a_loop_gain_that_crosses_0_db_twice_is_refused():
    log = ("dc_gain_db = 40\ncrossover_hz = 1e5\nlast_crossover_hz = 3e6\n"
           "phase_at_crossover = -120\ngain_at_180 = -12\n")
    with pytest.raises(ValueError, match="crosses 0 dB"):
        benches.loop_figures(log)


# START-UP

def test_startup_runs_cover_three_orders_and_the_zero_state(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setitem(benches.DIP_BOTTOMS_V, "tt", (2.0, 1.6))
    runs = {name: (circuit, analysis, start, ramp_end)
            for name, circuit, analysis, start, ramp_end in benches.startup_runs()}
    assert list(runs) == ["together", "absent", "late", "zero_state"]
    for name in ("together", "absent", "late"):
        circuit, analysis, start, ramp_end = runs[name]
        assert analysis.endswith(" uic")
        assert start == ramp_end == pytest.approx(10e-6)
    for name in ("absent", "late"):
        assert "VVDD vdd 0 DC {vdd} PWL(0 0 10u {vdd})\n" in runs[name][0]
    circuit, analysis, _, _ = runs["together"]
    assert analysis == "tran @STEP@ 821u 0 200n uic"
    assert ("VVDD vdd 0 DC {vdd} PWL(0 0 10u {vdd} 100u {vdd} 110u 3.6 140u 3.6 150u 3 170u 3 180u 3.6 "
            "210u 3.6 211u 3 231u 3 232u 3.6 262u 3.6 272u 3.3 "
            "302u 3.3 303u 0.5 323u 0.5 333u 3.3 393u 3.3 394u 0.5 414u 0.5 415u 3.3 "
            "475u 3.3 476u 2 496u 2 506u 3.3 566u 3.3 567u 2 587u 2 588u 3.3 "
            "648u 3.3 649u 1.6 669u 1.6 679u 3.3 739u 3.3 740u 1.6 760u 1.6 761u 3.3)\n") in circuit
    assert "VVDDD vddd_pin 0 PWL(0 0 10u {vddd})\n" in circuit
    circuit, analysis, start, ramp_end = runs["zero_state"]
    assert "uic" not in analysis
    assert "VVDD vdd 0 DC {vdd}\n" in circuit
    assert ".ic v(xdut.vg)=3.3 v(xdut.out1)=3.3" in circuit
    assert (start, ramp_end) == (0.0, None)
    for circuit, *_ in runs.values():
        assert "XDUT vdd vddd 0 trim3 trim2 trim1 trim0 pd vref hantap_probed\n" in circuit
        assert "\nVINJECTOR VG XSTART_VG DC 0\n" in circuit


# PROBES

def test_probes_sit_between_the_block_pins_and_their_nets():
    top = open("ip/hantap.spice").read()
    probed = benches.probed_top()
    assert "XSTART VDD VSS XSTART_VG OUT1 IBIAS RUN PDH hantap_startup\nVINJECTOR VG XSTART_VG DC 0\n" in probed
    assert "XMIRROR VDD VG XMIRROR_A B VREF IBIAS hantap_mirror\nVCORE A XMIRROR_A DC 0\n" in probed
    assert probed.startswith(".subckt hantap_probed ")
    # Every other instance is the top's own
    kept = [line for line in benches.joined_lines(top) if line.split()[:1] not in (["XSTART"], ["XMIRROR"])]
    assert [line for line in kept if line.startswith("X")] == [
        line for line in probed.splitlines()
        if line.startswith("X") and line.split()[0] not in ("XSTART", "XMIRROR")]


def test_probe_pins_come_from_the_block_definition():
    assert benches.subckt_pins("hantap_startup") == ["VDD", "VSS", "VG", "OUT1", "IBIAS", "RUN", "PD"]
    assert benches.subckt_pins("hantap_mirror") == ["VDD", "VG", "A", "B", "VREF", "IBIAS"]


@pytest.mark.parametrize(
    "top, instance, pin, reason",
    [
        ("XSTART VDD VSS VG OUT1 IBIAS hantap_startup\n", "XSTART", "PD", "does not match the pins"),
        ("XSTART VDD VSS VG OUT1 hantap_startup\n", "XSTART", "VG", "does not match the pins"),
        ("XOTHER VDD VSS VG OUT1 IBIAS hantap_startup\n", "XSTART", "VG", "found it 0 times"),
        ("XSTART VDD VSS VG OUT1 IBIAS hantap_startup\nXSTART VDD VSS VG OUT1 IBIAS hantap_startup\n",
         "XSTART", "VG", "found it 2 times"),
        ("XSTART VDD VSS VG OUT1 IBIAS hantap_nothing\n", "XSTART", "VG", "No such file"),
    ],
)
def test_a_probe_that_does_not_fit_the_top_fails(top, instance, pin, reason):
    with pytest.raises((RuntimeError, FileNotFoundError), match=reason):
        benches.series_source(top, instance, pin, "VPROBE")


# SUPPLY STEPS AND DIPS

# Bottoms of the test records, apart from the design's own
TEST_BOTTOMS_V = (2.0, 1.6)


@pytest.fixture
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setitem(benches.DIP_BOTTOMS_V, "tt", TEST_BOTTOMS_V)


def test_supply_steps_follow_the_power_up_with_10_us_then_1_us_edges():
    _, steps = benches.supply_steps()
    assert steps == {"step_10us": (140, 150, 170, 180, 210), "line_step": (210, 211, 231, 232, 262)}


def test_dips_follow_the_steps_after_30_us_at_the_corner_vdd():
    assert benches.dip_schedule() == {
        "dip_0v5_10us": (302, 303, 323, 333, 393), "dip_0v5_1us": (393, 394, 414, 415, 475),
        "dip_dropout_10us": (475, 476, 496, 506, 566), "dip_dropout_1us": (566, 567, 587, 588, 648),
        "dip_rearm_10us": (648, 649, 669, 679, 739), "dip_rearm_1us": (739, 740, 760, 761, 821)}


def test_dip_windows_outlast_the_start_up_row():
    for start, bottom, bottom_end, top, end in benches.dip_schedule().values():
        assert end - top == 60


def test_dip_bottoms_of_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "fast")
    monkeypatch.setitem(benches.DIP_BOTTOMS_V, "fast", (1.7, 1.4))
    assert benches.dip_bottoms() == {"dip_0v5_10us": 0.5, "dip_0v5_1us": 0.5, "dip_dropout_10us": 1.7,
                                     "dip_dropout_1us": 1.7, "dip_rearm_10us": 1.4, "dip_rearm_1us": 1.4}


@pytest.mark.parametrize("name", [None, "", "typical", "TT"])
def test_a_corner_without_dip_bottoms_fails(monkeypatch, name):
    if name is None:
        monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_CORNER", name)
    with pytest.raises(RuntimeError, match="no dip bottoms for corner"):
        benches.dip_bottoms()


def corner_names(path):
    import tomllib

    with open(path, "rb") as config:
        return [corner["name"] for corner in tomllib.load(config)["corner"]]


def test_every_corner_and_crossing_has_dip_bottoms():
    names = corner_names("signoff/hantap.limits.toml") + corner_names("benches/crossings/crossings.toml")
    assert set(names) == set(benches.DIP_BOTTOMS_V)
    for dropout, rearm in benches.DIP_BOTTOMS_V.values():
        assert benches.DIP_FLOOR_V < rearm < 3.0 and benches.DIP_FLOOR_V < dropout < 3.0


def supply_points(bottoms=None):
    """The stepped order's VDD from zero through the last dip, at tt."""
    points = [(0, 0.0), (10, 3.3), (100, 3.3)] + benches.supply_steps()[0] + [(262, 3.6), (272, 3.3)]
    bottoms = bottoms or benches.dip_bottoms()
    for name, (start, bottom, bottom_end, top, end) in benches.dip_schedule().items():
        points += [(start, 3.3), (bottom, bottoms[name]), (bottom_end, bottoms[name]), (top, 3.3)]
    return points + [(821, 3.3)]


def on_grid(points, end_us=821, step_us=0.25):
    """A piecewise-linear waveform through points, on a grid that holds every corner point."""
    corners = [at for at, _ in points]
    time = np.union1d(np.arange(0, end_us + step_us / 2, step_us), [at for at in corners if at <= end_us])
    return 1e-6 * time, np.interp(time, corners, [level for _, level in points])


def stepped_record(points=None, end_us=821):
    return on_grid(points or supply_points(), end_us)


def test_supply_dips_in_the_source(corner):
    points = supply_points()
    assert benches.dip_points() == points[points.index((262, 3.6)):-1]


def test_supply_check_passes_the_stepped_record(corner):
    benches.check_supply_steps(*stepped_record())


def test_supply_check_fails_a_step_that_stops_short_of_3_v(corner):
    points = [(at, 3.1 if level == 3.0 else level) for at, level in supply_points()]
    with pytest.raises(RuntimeError, match="VDD at 3.1 V at 150 us, not 3 V"):
        benches.check_supply_steps(*stepped_record(points))


def test_supply_check_fails_a_dip_that_stops_short_of_its_bottom(corner):
    bottoms = {**benches.dip_bottoms(), "dip_dropout_1us": 2.1}
    with pytest.raises(RuntimeError, match="VDD at 2.1 V at 567 us, not 2 V"):
        benches.check_supply_steps(*stepped_record(supply_points(bottoms)))


def test_supply_check_fails_a_dip_that_returns_late(corner):
    points = [(at + 2 if at in (761, 821) else at, level) for at, level in supply_points()]
    with pytest.raises(RuntimeError, match="VDD at 2.x V at 761 us, not 3.3 V".replace("x", r"\d+")):
        benches.check_supply_steps(*stepped_record(points, end_us=823))


def test_supply_check_fails_a_record_that_ends_before_the_last_dip(corner):
    with pytest.raises(ValueError, match="outside the record"):
        benches.check_supply_steps(*stepped_record(end_us=800))


def test_supply_check_fails_vdd_above_the_range_between_its_events(corner):
    time, supply = stepped_record()
    supply[np.argmin(np.abs(time - 125e-6))] = 3.65
    with pytest.raises(RuntimeError, match="VDD from 3 to 3.65 V between its ramp and its first dip"):
        benches.check_supply_steps(time, supply)


def test_supply_check_fails_vdd_below_the_range_before_the_first_dip(corner):
    time, supply = stepped_record()
    supply[np.argmin(np.abs(time - 290e-6))] = 2.5
    with pytest.raises(RuntimeError, match="VDD from 2.5 to 3.6 V"):
        benches.check_supply_steps(time, supply)


def test_step_figures_read_each_step_in_its_own_window(corner):
    time, supply = stepped_record()
    vref = np.full(time.size, 1.2)
    for at, level in ((150, 1.164), (180, 1.26), (212, 0.84), (232.5, 1.5)):
        vref[np.argmin(np.abs(time - at * 1e-6))] = level
    steps = benches.step_figures({"time": time, "v(vdd)": supply, "v(vref)": vref}, 1.2)
    assert steps["step_10us"]["peak_pct"] == pytest.approx(5.0, abs=1e-9)
    assert steps["step_10us"]["dip_pct"] == pytest.approx(3.0, abs=1e-9)
    assert steps["line_step"]["peak_pct"] == pytest.approx(25.0, abs=1e-9)
    assert steps["line_step"]["departure_pct"] == pytest.approx(30.0, abs=1e-9)


# Vref through the dips: 25% down at the bottom of each dip below the dropout, twice its
# level after the 1 us return from 0.5 V, and never back after the last dip.
DIP_VREF = [(0, 0.0), (20, 1.2),
            (393, 1.2), (394, 0.0), (414, 0.0), (415, 0.6), (416, 2.4), (420, 1.2),
            (475, 1.2), (476, 0.9), (496, 0.9), (506, 1.2),
            (566, 1.2), (567, 0.9), (587, 0.9), (588, 1.2),
            (739, 1.2), (740, 0.2), (821, 0.3)]
# An injection of 4 uA at 335 us after the 0.5 V dip with its 10 us return, which lets go at
# 0.4 uA between 335 and 337 us, while the core current climbs from zero at 335 us to 2 uA
# at 345 us.
DIP_INJECTOR = [(0, 0.0), (333, 0.0), (335, 4e-6), (337, 0.2e-6), (340, 0.0), (821, 1e-9)]
DIP_CORE = [(0, 2e-6), (302, 2e-6), (303, 0.0), (335, 0.0), (345, 2e-6), (821, 2e-6)]  # out of XMIRROR's pin A
DIP_RELEASE_US = 335 + 2 * 3.6 / 3.8


def dip_table(vref=DIP_VREF):
    time, supply = stepped_record()
    table = {"time": time, "v(vdd)": supply, "v(vref)": on_grid(vref)[1],
             "i(vvdd)": -on_grid([(0, 15e-6), (761, 15e-6), (762, 1e-6), (821, 1e-6)])[1],
             "i(vvddd)": np.full(time.size, -1e-9),
             benches.INJECTOR: on_grid(DIP_INJECTOR)[1], benches.CORE: -on_grid(DIP_CORE)[1]}
    return table


def test_dip_figures_judge_each_window_from_its_return(corner):
    dips = benches.dip_figures(dip_table(), 1.2)
    assert list(dips) == list(benches.dip_schedule())

    # Twice its level after the 1 us return, last out of the 12 mV band at 419.96 us
    run = dips["dip_0v5_1us"]["startup"]
    assert run["overshoot_pct"] == pytest.approx(100.0, abs=1e-9)
    assert run["settle_us"] == pytest.approx(420 - 4 * 0.012 / 1.2 - 415, abs=1e-9)
    assert run["level_error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert run["idd_ua"] == pytest.approx(15.001, abs=1e-9)

    below = dips["dip_dropout_10us"]
    assert below["vref_before_v"] == pytest.approx(1.2, abs=1e-12)
    assert below["vref_bottom_v"] == pytest.approx(0.9, abs=1e-12)
    assert below["bottom_v"] == 2.0
    assert below["startup"]["settle_us"] == pytest.approx(0.0, abs=1e-12)

    # Never back: judged against Vdes, settled only at the end of its window
    last = dips["dip_rearm_1us"]["startup"]
    assert last["settle_us"] == pytest.approx(60.0, abs=1e-9)
    assert last["level_error_mv"] == pytest.approx(900.0, abs=1e-9)
    assert last["idd_ua"] == pytest.approx(1.001, abs=1e-9)
    assert last["overshoot_pct"] == pytest.approx(0.0, abs=1e-9)


def test_dip_figures_give_the_release_of_the_window_that_injected(corner):
    dips = benches.dip_figures(dip_table(), 1.2)
    injected = dips["dip_0v5_10us"]["injector"]
    assert injected["injected"] == 1
    # Peak and release are each held for 100 ns, on a grid of 10 ns
    assert injected["peak_na"] == pytest.approx(4000.0, abs=150.0)
    assert injected["release_fraction"] == pytest.approx((DIP_RELEASE_US - 335) / 10, abs=2e-3)
    for name in list(dips)[1:]:
        assert dips[name]["injector"]["injected"] == 0
        assert dips[name]["injector"]["release_fraction"] is None
    # 0.99 nA over the last 5 us of the ramp to 1 nA at 821 us
    assert dips["dip_rearm_1us"]["injector"]["end_na"] == pytest.approx(1 - 2.5 / 481, abs=1e-9)


def test_dip_figures_under_their_own_names(corner):
    dips = benches.dip_figures(dip_table(), 1.2)
    named = benches.dip_named("dip_0v5_10us", dips["dip_0v5_10us"])
    assert named["dip_0v5_10us_release_fraction"] == pytest.approx((DIP_RELEASE_US - 335) / 10, abs=2e-3)
    assert named["dip_0v5_10us_injected"] == 1
    assert named["dip_0v5_10us_bottom_v"] == 0.5
    idle = benches.dip_named("dip_0v5_1us", dips["dip_0v5_1us"])
    assert idle["dip_0v5_1us_injected"] == 0
    assert "dip_0v5_1us_release_fraction" not in idle
    assert idle["dip_0v5_1us_overshoot_pct"] == pytest.approx(100.0, abs=1e-9)
    assert {key[len("dip_0v5_1us_"):] for key in idle} == {
        "bottom_v", "vref_before_v", "vref_bottom_v", "settle_us", "final_v", "level_error_mv", "overshoot_pct",
        "idd_ua", "injected", "injector_peak_na", "injector_end_na"}


def test_a_dip_that_leaves_vref_up_is_not_below_the_dropout(corner):
    # Vref falls by 0.9% at the bottom of the 1 us dip to 2 V
    vref = [(at, 1.1892 if 567 <= at <= 587 else level) for at, level in DIP_VREF]
    with pytest.raises(RuntimeError, match="dip_dropout_1us to 2 V leaves Vref at 1.1892 V against 1.2000 V before it, "
                                           "so it is not below the core's dropout at corner tt"):
        benches.dip_figures(dip_table(vref), 1.2)


def test_a_dead_core_is_left_to_the_level_rows_not_to_the_dropout_check(corner):
    dead = [(0, 0.0), (20, 0.002), (821, 0.002)]
    dips = benches.dip_figures(dip_table(dead), 1.2)
    for dip in dips.values():
        assert dip["startup"]["level_error_mv"] == pytest.approx(1198.0, abs=0.1)
        assert dip["startup"]["settle_us"] == pytest.approx(60.0, abs=1e-9)


def test_a_missing_probe_column_fails(corner):
    table = dip_table()
    del table[benches.CORE]
    with pytest.raises(KeyError):
        benches.dip_figures(table, 1.2)


def test_npn_probes_name_nets_of_the_netlist():
    blocks = {"xcore": "ip/hantap_core.spice", "xstart": "ip/hantap_startup.spice"}
    top = open("ip/hantap.spice").read().split()
    for pair in benches.NPNS.values():
        for node in filter(None, pair):
            parts = node.split(".")
            assert parts[0] == "xdut"
            if len(parts) == 2:
                assert parts[1].upper() in top
            else:
                assert parts[2].upper() in open(blocks[parts[1]]).read().split()


def test_every_npn_of_the_netlist_has_its_probes():
    npns = {}
    for path in ("ip/hantap_core.spice", "ip/hantap_startup.spice"):
        for line in open(path):
            words = line.split()
            if len(words) > 5 and words[5] == "npn13G2" and not words[1].startswith("dummy"):
                npns.setdefault((words[1].lower(), words[3].lower()), []).append(words[0])
    probed = {(collector.split(".")[-1], (emitter or "xdut.vss").split(".")[-1])
              for collector, emitter in benches.NPNS.values()}
    assert set(npns) == probed


def test_collector_emitter_takes_the_emitter_off_the_collector():
    table = {"v(xdut.a)": np.array([0.6, 0.7]), "v(xdut.xcore.e2)": np.array([0.5, 0.6]),
             "v(xdut.xcore.n)": np.array([0.9, 0.8]), "v(xdut.xstart.ba)": np.array([0.7, 0.75]),
             "v(xdut.xstart.qc)": np.array([2.2, 2.3]), "v(xdut.xstart.re)": np.array([0.06, -0.2])}
    vce = benches.collector_emitter(table)
    assert list(vce) == ["q1", "q2", "q3", "qa", "qb"]
    np.testing.assert_allclose(vce["qb"], [2.14, 2.5])
    np.testing.assert_allclose(vce["q3"], [0.9, 0.8])
    del table["v(xdut.xstart.re)"]
    with pytest.raises(KeyError):
        benches.collector_emitter(table)


def test_vce_worst_takes_each_device_over_whole_tables_in_both_orders():
    nodes = [node for pair in benches.NPNS.values() for node in pair if node]
    low = {f"v({node})": np.array([0.1, 0.2]) for node in nodes}
    high = {f"v({node})": np.array([0.5, 0.3]) for node in nodes}
    high["v(xdut.xstart.re)"] = np.array([-0.1, 0.0])
    for tables in ([low, high], [high, low]):
        worst = benches.vce_worst(tables)
        assert worst["q1"] == pytest.approx(0.5, abs=1e-12)
        assert worst["qb"] == pytest.approx(0.6, abs=1e-12)
    with pytest.raises(ValueError, match="no npn13G2 records"):
        benches.vce_worst([])


def test_npn_vce_takes_each_device_at_its_worst_over_the_runs(capsys):
    for runs in (["running", "down"], ["down", "running"]):
        benches.npn_vce(f"{CASES}/npn", runs)
        figures = measure.read_figures(capsys.readouterr().out, ["vce_q3_v", "vce_qb_v", "vce_max_v"])
        assert figures["vce_q3_v"] == pytest.approx(0.76, abs=1e-12)
        assert figures["vce_qb_v"] == pytest.approx(3.4, abs=1e-12)
        assert figures["vce_max_v"] == pytest.approx(3.4, abs=1e-12)


@pytest.mark.parametrize("runs, message", [
    (["running", "missing"], "no such file"),
    (["garbled"], "garbled"),
    ([], "no npn13G2 records"),
])
def test_npn_vce_fails_without_a_whole_record(runs, message):
    with pytest.raises(ValueError, match=message):
        benches.npn_vce(f"{CASES}/npn", runs)


def test_powerdown_deck_writes_every_npn_net():
    deck = open("benches/powerdown/powerdown.sp").read()
    line = next(line for line in deck.splitlines() if line.startswith("set npn = "))
    assert line.removeprefix("set npn = (").removesuffix(")").split() == benches.NPN_TRACES
    written = [line.split()[1] for line in deck.splitlines() if line.startswith("wrdata npn_")]
    assert written == ["npn_pd.txt", "npn_ramp.txt", "npn_sag.txt"]

    import tomllib

    with open("signoff/hantap.toml", "rb") as config:
        bench = next(bench for bench in tomllib.load(config)["bench"] if bench["name"] == "powerdown")
    assert bench["post"].split()[-3:] == ["pd", "ramp", "sag"]


def test_zero_state_run_must_begin_with_vg_at_vdd(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.0")
    benches.check_zero_state([0.0, 1e-6], [2.995, 2.0])
    with pytest.raises(RuntimeError, match="VG at 2.5 V"):
        benches.check_zero_state([0.0, 1e-6], [2.5, 2.0])



# WALK

@pytest.mark.parametrize("code, word", [
    (0, 0b100000), (1, 0b110001), (3, 0b100011), (7, 0b110111), (8, 0b111000), (15, 0b101111),
])
def test_fuse_word_of_known_codes(code, word):
    assert benches.fuse_word(code) == word


def test_fuse_word_has_even_parity_over_its_code_for_every_code():
    for code in range(16):
        word = benches.fuse_word(code)
        assert word >> 5 == 1
        assert word & 0xF == code
        assert (bin(word & 0x1F).count("1")) % 2 == 0


def test_blank_fuse_word_is_not_valid():
    assert benches.BLANK_FUSE == 0
    assert benches.BLANK_FUSE >> 5 == 0


def test_logic_vectors_hold_reset_and_run_the_clock():
    rows = benches.logic_vectors({1.5: {"rst_n": 1}, 2.5: {"test_en": 1, "test_code": 5}}, 3,
                                 fuse=benches.fuse_word(6)).splitlines()
    assert rows[0].split()[2:] == benches.LOGIC_INPUTS
    body = [row.split() for row in rows[1:]]
    assert [row[0] for row in body] == ["0e-6", "0.5e-6", "1e-6", "1.5e-6", "2e-6", "2.5e-6", "3e-6"]
    assert [row[1] for row in body] == ["0s", "0s", "1s", "0s", "1s", "0s", "1s"]
    assert [row[2] for row in body] == ["0s", "0s", "0s", "1s", "1s", "1s", "1s"]
    assert body[0][3:9] == ["1s", "0s", "0s", "1s", "1s", "0s"]
    assert body[-1][9:] == ["1s", "0s", "1s", "0s", "1s"]
    assert body[4][9:] == ["0s", "0s", "0s", "0s", "0s"]


@pytest.mark.parametrize("at", [0.0, 2.0, 1.25])
def test_logic_vectors_refuse_a_change_off_the_falling_edge(at):
    with pytest.raises(RuntimeError, match="falling clock edge"):
        benches.logic_vectors({at: {"rst_n": 1}}, 3)


def test_logic_vectors_refuse_a_change_after_the_run():
    with pytest.raises(RuntimeError, match="after the end"):
        benches.logic_vectors({3.5: {"rst_n": 1}}, 3)


@pytest.mark.parametrize("levels, code", [
    ([0.0, 0.0, 0.0, 1.2], 8),
    ([1.2, 1.2, 1.2, 0.0], 7),
    ([1.19, 0.01, 1.2, 1.2], 13),
    ([0.0, 0.6, 0.0, 1.2], -1),     # a pin between levels
    ([0.0, 0.0, 0.0, 1.5], -1),     # above the rail
])
def test_pin_code(levels, code):
    assert benches.pin_code(levels, 1.2) == code


def test_logic_level_margins():
    assert benches.logic_level(0.11, 1.2) == 0
    assert benches.logic_level(0.13, 1.2) is None
    assert benches.logic_level(1.09, 1.2) == 1
    assert benches.logic_level(1.07, 1.2) is None


@pytest.mark.parametrize("line", [
    "Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 13/0.",
    "hantap_trim_cosim.vvp: Unable to open input file.",
    " D_SOURCE: source.in file was not read successfully. ",
    "Icarus shim failed in function malloc: Cannot allocate memory.",
])
def test_cosim_failures_are_found(line):
    assert benches.cosim_failure(f"Circuit: walk\n{line}\nNo. of Data Rows : 10\n")


def test_a_clean_cosim_log_has_no_failure():
    assert benches.cosim_failure("Reducing trtol to 1 for xspice 'A' devices\nNo. of Data Rows : 10\n") is None


# POWER-UP STATE

def test_nodesets_leave_out_core_and_device_nodes_unless_asked(tmp_path):
    from hantap.spice import nodesets, power_up_value
    state = tmp_path / "state.ic"
    state.write_text("* Intermediate Transient Solution\n.ic v(vref) = 1.20681\n.ic v(xdut.xcore.e2) = 0.61\n"
                     ".ic v(xdut.xcore.xr1.t) = 0.3\n.ic v(xdut.vg) = 2.4\n")
    assert nodesets(state).splitlines() == [".nodeset v(vref) = 1.20681", ".nodeset v(xdut.vg) = 2.4"]
    assert len(nodesets(state, every_node=True).splitlines()) == 4
    assert power_up_value(state, "v(vref)") == pytest.approx(1.20681)
    with pytest.raises(RuntimeError, match="has no v\\(vdd\\)"):
        power_up_value(state, "v(vdd)")


def test_an_empty_power_up_state_fails(tmp_path):
    from hantap.spice import nodesets
    state = tmp_path / "state.ic"
    state.write_text("* nothing\n")
    with pytest.raises(RuntimeError, match="holds no node voltages"):
        nodesets(state)


def test_a_non_finite_power_up_value_fails(tmp_path):
    from hantap.spice import power_up_value
    state = tmp_path / "state.ic"
    state.write_text(".ic v(vref) = nan\n")
    with pytest.raises(ValueError, match="non-finite"):
        power_up_value(state, "v(vref)")


# STATIC CODES

def test_decoder_top_keeps_the_decoder_and_drops_the_analog_blocks():
    top = benches.decoder_top()
    assert ".subckt hantap_decoder_alone VDD VDDD VSS" in top
    assert ".ends hantap_decoder_alone" in top
    instances = [line.split()[0].upper() for line in top.splitlines() if line[:1].upper() == "X"]
    assert "XDECODER" in instances
    assert not set(benches.ANALOG_BLOCKS) & set(instances)
    decoder = next(line for line in top.splitlines() if line.startswith("XDECODER"))
    assert decoder.split()[-1] == "hantap_decoder" and "SELB15" in decoder


@pytest.mark.parametrize("line, decoder", [
    (".nodeset v(xdut.xdecoder.xs0.inb) = 1.2", True),
    (".nodeset v(xdut.sel13) = 3.3", True),
    (".nodeset v(xdut.selb4) = 0", True),
    (".nodeset v(trim2_src) = 0", True),
    (".nodeset v(trim2) = 0", True),
    (".nodeset v(xdut.vg) = 2.43", False),
    (".nodeset v(xdut.xcore.t13) = 0.6", False),
    (".nodeset v(vref) = 1.2", False),
    (".nodeset v(xdut.xstart.sense) = 0.4", False),
])
def test_decoder_nets(line, decoder):
    assert benches.is_decoder_net(line) == decoder


def test_node_sets_of_a_code_take_the_decoder_from_its_own_run(tmp_path):
    states = benches.CodeStates.__new__(benches.CodeStates)
    states.power_up = tmp_path / "powerup.ic"
    states.power_up.write_text(".ic v(vref) = 1.1986\n.ic v(xdut.sel8) = 3.3\n.ic v(xdut.sel3) = 0\n"
                               ".ic v(trim3) = 1.2\n.ic v(xdut.xota.xrz.dt) = 0\n")
    states.decoder = {3: tmp_path / "decoder3.ic"}
    states.decoder[3].write_text(".ic v(vref) = 0\n.ic v(xdut.sel8) = 0\n.ic v(xdut.sel3) = 3.3\n.ic v(trim3) = 0\n")
    lines = states.nodesets(3).splitlines()
    assert lines == [".nodeset v(vref) = 1.1986", ".nodeset v(xdut.sel8) = 0", ".nodeset v(xdut.sel3) = 3.3",
                     ".nodeset v(trim3) = 0"]
    assert ".nodeset v(xdut.xota.xrz.dt) = 0" in states.nodesets(3, every_node=True)


def test_node_sets_of_a_code_need_its_decoder_nets(tmp_path):
    states = benches.CodeStates.__new__(benches.CodeStates)
    states.power_up = tmp_path / "powerup.ic"
    states.power_up.write_text(".ic v(vref) = 1.1986\n")
    states.decoder = {3: tmp_path / "decoder3.ic"}
    states.decoder[3].write_text(".ic v(vref) = 0\n")
    with pytest.raises(RuntimeError, match="no decoder nets"):
        states.nodesets(3)


def test_the_held_top_has_sources_in_place_of_the_decoder():
    top = benches.held_top()
    assert "\nXDECODER" not in top
    assert top.startswith(".subckt hantap_held ") and top.rstrip().endswith(".ends hantap_held")
    for net in ["SEL0", "SEL15", "SELB0", "SELB15", "PDH"]:
        assert f"VHELD_{net} {net} VSS DC 0\n" in top
    assert len(benches.DECODER_OUTPUTS) == 33


def test_held_outputs_take_the_levels_of_the_decoder_run(tmp_path):
    states = benches.CodeStates.__new__(benches.CodeStates)
    state = tmp_path / "decoder3.ic"
    levels = "".join(f".ic v(xdut.{net.lower()}) = {3.3 if net in ('SEL3', 'PDH') else 0}\n"
                     for net in benches.DECODER_OUTPUTS)
    state.write_text(".ic v(vref) = 0\n" + levels)
    states.decoder = {3: state}
    lines = states.hold(3).splitlines()
    assert len(lines) == 33
    assert "alter v.xdut.vheld_sel3 dc = 3.3" in lines and "alter v.xdut.vheld_sel4 dc = 0" in lines
    assert "alter v.xdut.vheld_pdh dc = 3.3" in lines


def test_held_outputs_need_every_level(tmp_path):
    state = tmp_path / "decoder3.ic"
    state.write_text(".ic v(xdut.sel3) = 3.3\n")
    with pytest.raises(RuntimeError, match=r"has no v\(xdut\.SEL0\)"):
        benches.state_levels(state, benches.DECODER_OUTPUTS)


def bare_session(folder):
    """A session whose header and netlist load nothing, for circuits of plain R and V."""
    header = folder / "header.spice"
    header.write_text("* no models\n")
    netlist = folder / "cells.spice"
    netlist.write_text("* no cells\n")
    return spice.Session(folder, header, netlist)


def test_newton_runs_each_circuit_and_prints_nothing_where_it_failed(tmp_path):
    session = bare_session(tmp_path)
    good = "V1 a 0 {volts}\nR1 a b 1k\nR2 b 0 1k\n"
    # Two sources forced apart across one node: no operating point exists.
    bad = "V1 a 0 1\nV2 a 0 2\nR1 a 0 1k\n"
    control = 'dc V1 {volts} {volts} 1\nif $sim_status = 0\necho "done_{label} = 1"\necho "half_{label} = $&v(b)"\nend'
    circuits = [(label, text.format(volts=volts), "", control.format(label=label, volts=volts))
                for label, text, volts in (("first", good, 2), ("broken", bad, 1), ("third", good, 3))]
    log = session.newton("newton", circuits)
    assert "done_first = 1" in log and "done_third = 1" in log
    assert "done_broken" not in log and "half_broken" not in log
    figures = benches.measure.read_figures(log, ["half_first", "half_third"])
    assert figures == {"half_first": pytest.approx(1.0), "half_third": pytest.approx(1.5)}
    assert "optran 0 0 0 0 10u 0" in (tmp_path / "newton.sp").read_text()


def test_an_op_does_nothing_without_the_fallbacks(tmp_path):
    session = bare_session(tmp_path)
    control = 'op\nif $sim_status = 0\necho "done = 1"\nend'
    log = session.newton("op", [("only", "V1 a 0 1\nR1 a 0 1k\n", "", control)])
    assert "done = 1" not in log


@pytest.mark.parametrize("log, code, done", [
    ("sweep_done_3 = 1\n", 3, True),
    ("sweep_done_13 = 1\n", 3, False),
    ("sweep_done_3 = 1\n", 13, False),
    ("echo sweep_done_3 = 1\n", 3, False),
    ("", 3, False),
])
def test_swept_reads_its_own_code(log, code, done):
    assert benches.swept(log, code) == done


@pytest.mark.parametrize("temp, sweep", [
    (27.0, "dc temp 27 27 1"),
    (-40.0, "dc temp 27 -40 -33.5"),
    (125.0, "dc temp 27 125 49"),
])
def test_temperature_is_reached_from_27_c_in_two_steps(temp, sweep):
    assert benches.temp_sweep(temp) == sweep


@pytest.mark.parametrize("temp, sweep", [
    (27.0, "dc temp 27 27 1"),
    (-40.0, "dc temp 27 -40 -6.7"),
    (125.0, "dc temp 27 125 6.53333"),
    (33.7, "dc temp 27 33.7 6.7"),
    (33.8, "dc temp 27 33.8 3.4"),
])
def test_a_finer_sweep_takes_steps_of_at_most_its_largest(temp, sweep):
    assert benches.temp_sweep(temp, 6.7) == sweep


def test_header_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models tt\n.temp -40\n.param vdd=3.0\n")
    session = type("Run", (), {"header": header})()
    assert benches.header_temp(session) == -40.0
    header.write_text(".lib models tt\n")
    with pytest.raises(RuntimeError, match="sets no temperature"):
        benches.header_temp(session)


# CODE SEARCH

def fake_search(monkeypatch, staircase, vdes):
    """search_nearest over a staircase given in volts, counting the codes it simulates."""
    simulated = []

    def code_values(states, name, codes, temp, label=None):
        simulated.extend(codes)
        return {code: staircase[code] for code in codes}, vdes

    monkeypatch.setattr(benches, "code_values", code_values)
    code, visited = benches.search_nearest(None, "search", 27.0)
    return code, visited, simulated


@pytest.mark.parametrize("vdes", [1.1400, 1.1503, 1.1710, 1.1980, 1.2009, 1.2011, 1.2200, 1.2394, 1.2600])
def test_search_finds_the_code_of_the_whole_staircase(monkeypatch, vdes):
    staircase = [1.150 + 0.006 * code for code in range(16)]
    code, visited, simulated = fake_search(monkeypatch, staircase, vdes)
    assert code == measure.nearest_code(staircase, vdes)[0]
    assert len(simulated) == len(set(simulated)) == len(visited)


def test_search_walks_down_on_an_uneven_staircase(monkeypatch):
    steps = [0.004, 0.009, 0.005, 0.007, 0.004, 0.009, 0.006, 0.008, 0.005, 0.004, 0.009, 0.006, 0.005, 0.007, 0.004]
    staircase = list(1.150 + np.concatenate(([0.0], np.cumsum(steps))))
    vdes = staircase[3] + 0.001
    code, visited, _ = fake_search(monkeypatch, staircase, vdes)
    assert code == 3 == measure.nearest_code(staircase, vdes)[0]
    assert sorted(visited) == [2, 3, 4, 5, 6, 7, 8]


def test_search_stops_at_the_end_codes(monkeypatch):
    staircase = [1.150 + 0.006 * code for code in range(16)]
    assert fake_search(monkeypatch, staircase, 2.0)[0] == 15
    assert fake_search(monkeypatch, staircase, 0.5)[0] == 0


# SUPPLY LEVELS

def levels_record(dropout=1.4, rearm=1.5, release=2.3, held=True):
    """A slow fall of VDD from 3.3 V to 0.5 V over 300 us after 40 us, 20 us at 0.5 V and a
    rise back, with Vref leaving its level below dropout and VG held above rearm on the way
    down until release on the way up."""
    time = np.linspace(0, 660e-6, 6601)
    supply = np.interp(time, [0, 40e-6, 340e-6, 360e-6, 660e-6], [3.3, 3.3, 0.5, 0.5, 3.3])
    falling = time < 350e-6
    vref = np.where(supply >= dropout, 1.2, 1.2 * supply / dropout)
    holding = np.where(falling, supply < rearm, supply < release) if held else np.zeros_like(time, dtype=bool)
    gate = np.where(holding, supply, supply - 0.9)
    return {"time": time, "v(vdd)": supply, "v(vref)": vref, "v(xdut.vg)": gate}


def test_supply_levels_of_a_known_record():
    found = benches.level_figures(levels_record(), 40e-6, 360e-6)
    assert found["dropout_v"] == pytest.approx(1.4 * 0.99, abs=2e-3)
    assert found["rearm_v"] == pytest.approx(1.5, abs=2e-3)
    assert found["release_v"] == pytest.approx(2.3, abs=2e-3)


def test_supply_levels_keep_rearm_above_dropout_apart():
    found = benches.level_figures(levels_record(dropout=1.3, rearm=1.7), 40e-6, 360e-6)
    assert found["rearm_v"] > found["dropout_v"] + 0.3


def test_a_hold_that_never_rearms_fails_the_levels():
    with pytest.raises(RuntimeError, match="re-?arm"):
        benches.level_figures(levels_record(held=False), 40e-6, 360e-6)
