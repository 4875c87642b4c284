import pytest

from scgain import mismatch

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


def test_known_summary(tmp_path):
    path = write(tmp_path, "input_offset,tt sample 1,0.1,mV,schematic\n"
                           "input_offset,tt sample 2,-0.3,mV,schematic\n"
                           "input_offset,tt sample 3,0.2,mV,schematic\n"
                           "gain_error,tt sample 1,9.0,%,schematic\n")
    values = mismatch.read_samples(path, "input_offset")
    result = mismatch.summary(values["tt"])
    assert result["count"] == 3
    assert result["mean"] == pytest.approx(0.0)
    assert result["sigma"] == pytest.approx(0.26458, rel=1e-4)
    assert result["worst"] == pytest.approx(-0.3)
    assert result["worst_sample"] == 2
    assert result["three_sigma"] == pytest.approx(3 * 0.26458, rel=1e-4)


@pytest.mark.parametrize("first, second", [(0.05, -0.12), (-0.12, 0.05)])
def test_worst_in_both_orders(tmp_path, first, second):
    path = write(tmp_path, f"gain_error,ss_cold sample 1,{first},%,extracted\n"
                           f"gain_error,ss_cold sample 2,{second},%,extracted\n")
    result = mismatch.summary(mismatch.read_samples(path, "gain_error")["ss_cold"])
    assert result["worst"] == pytest.approx(-0.12)


def test_worst_of_one_sample_kept(tmp_path):
    path = write(tmp_path, "gain_error,tt temp=0 sample 1,0.02,%,extracted\n"
                           "gain_error,tt temp=85 sample 1,-0.07,%,extracted\n"
                           "gain_error,tt sample 2,0.01,%,extracted\n")
    values = mismatch.read_samples(path, "gain_error")["tt"]
    assert values == {1: -0.07, 2: 0.01}


def test_missing_file(tmp_path):
    with pytest.raises(mismatch.SummaryError):
        mismatch.read_samples(tmp_path / "none.csv", "gain_error")


def test_garbled_value(tmp_path):
    path = write(tmp_path, "gain_error,tt sample 1,abc,%,schematic\n")
    with pytest.raises(mismatch.SummaryError):
        mismatch.read_samples(path, "gain_error")


def test_no_sample_in_where(tmp_path):
    path = write(tmp_path, "gain_error,tt,0.1,%,schematic\n")
    with pytest.raises(mismatch.SummaryError):
        mismatch.read_samples(path, "gain_error")


def test_not_a_table(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("garbage\n1,2\n")
    with pytest.raises(mismatch.SummaryError):
        mismatch.read_samples(path, "gain_error")
