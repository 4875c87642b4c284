import pytest

from scgain import mismatch


def test_known_summary():
    result = mismatch.summary({1: 0.1, 2: -0.3, 3: 0.2})
    assert result["count"] == 3
    assert result["mean"] == pytest.approx(0.0)
    assert result["sigma"] == pytest.approx(0.26458, rel=1e-4)
    assert result["worst"] == pytest.approx(-0.3)
    assert result["worst_sample"] == 2
    assert result["three_sigma"] == pytest.approx(3 * 0.26458, rel=1e-4)


@pytest.mark.parametrize("first, second", [(0.05, -0.12), (-0.12, 0.05)])
def test_worst_in_both_orders(first, second):
    result = mismatch.summary({1: first, 2: second})
    assert result["worst"] == pytest.approx(-0.12)


def test_summary_needs_two_samples():
    with pytest.raises(mismatch.SummaryError):
        mismatch.summary({1: 0.1})


def write_run(folder, name, text, log="run.log"):
    run = folder / name
    run.mkdir(parents=True)
    (run / log).write_text(text)


def test_runs_known_values_and_a_stopped_sample(tmp_path):
    write_run(tmp_path, "tt_sample_1", "offset_mv           =  -1.0e-02\n")
    write_run(tmp_path, "tt_sample_2", "noise\noffset_mv = 3.0e-02\n")
    write_run(tmp_path, "ss_cold_sample_1", "gain_error_pct = -0.05\n", log="command.log")
    write_run(tmp_path, "tt_sample_3", "doAnalyses: TRAN:  Timestep too small\n")
    found, missing = mismatch.read_runs(tmp_path, "offset_mv")
    assert found == {"tt": {1: -0.01, 2: 0.03}}
    assert missing == {"tt": [3], "ss_cold": [1]}


def test_runs_missing_folder(tmp_path):
    with pytest.raises(mismatch.SummaryError):
        mismatch.read_runs(tmp_path / "none", "offset_mv")


def test_runs_garbled_value(tmp_path):
    write_run(tmp_path, "tt_sample_1", "offset_mv = abc\n")
    with pytest.raises(mismatch.SummaryError):
        mismatch.read_runs(tmp_path, "offset_mv")
