import pytest

from hantap import compare_methods

STEPS = [6.0] * 15


def trim_log(steps, dnl=0.005, code=8, error=1.37):
    vref = [1.15]
    for step in steps:
        vref.append(vref[-1] + step / 1e3)
    lines = [f"vref_code{index} = {value:.7f}" for index, value in enumerate(vref)]
    lines += [f"span_mv = {sum(steps):.4f}", f"dnl_lsb = {dnl}", "monotonic = 1", f"trim_code = {code}",
              f"trim_error_mv = {error}"]
    return "\n".join(lines) + "\n"


def drift_log(drift, code=8):
    return f"trim_code = {code}\ndrift_ppm = {drift}\ndrift_untrimmed_ppm = {drift}\n"


def write(folder, bench, run, text):
    path = folder / "spec" / bench / run / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def folders(tmp_path, new_steps, new_drift=8.1, new_code=8):
    old, new = tmp_path / "old", tmp_path / "new"
    write(old, "trim", "tt_temp_27", trim_log(STEPS))
    write(new, "trim", "tt_temp_27", trim_log(new_steps, code=new_code))
    write(old, "drift", "tt", drift_log(8.1))
    write(new, "drift", "tt", drift_log(new_drift))
    return old, new


def test_equal_runs_are_within_tolerance(tmp_path):
    trim_rows, drift_rows = compare_methods.compare(*folders(tmp_path, STEPS))
    assert trim_rows[0][-1] == "yes" and drift_rows[0][-1] == "yes"
    assert trim_rows[0][3] == "0.000"


def test_one_step_off_by_a_tenth_of_a_millivolt_is_found(tmp_path):
    steps = STEPS[:7] + [6.1] + STEPS[8:]
    trim_rows, _ = compare_methods.compare(*folders(tmp_path, steps))
    assert trim_rows[0][3] == "0.100" and trim_rows[0][-1] == "no"


def test_another_code_or_drift_is_out_of_tolerance(tmp_path):
    trim_rows, drift_rows = compare_methods.compare(*folders(tmp_path, STEPS, new_drift=8.4, new_code=9))
    assert trim_rows[0][-1] == "no"
    assert drift_rows[0][4] == "0.300" and drift_rows[0][-1] == "no"


def test_a_run_in_one_folder_only_fails(tmp_path):
    old, new = folders(tmp_path, STEPS)
    write(old, "trim", "tt_temp_27_sample_1", trim_log(STEPS))
    with pytest.raises(ValueError, match="in one folder only"):
        compare_methods.compare(old, new)


def test_a_garbled_figure_fails(tmp_path):
    old, new = folders(tmp_path, STEPS)
    (new / "spec" / "drift" / "tt" / "command.log").write_text("trim_code = 8\ndrift_ppm = nan\ndrift_untrimmed_ppm = 1\n")
    with pytest.raises(ValueError, match="non-finite"):
        compare_methods.compare(old, new)


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no runs of bench trim"):
        compare_methods.compare(tmp_path / "old", tmp_path / "new")
