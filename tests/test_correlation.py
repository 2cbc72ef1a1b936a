import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))

import corr  # noqa: E402
import correlation as c  # noqa: E402

A = 7e-6


def periodic(chips, a=A, code=c.CODE):
    return c.ideal(a, chips, code)


def test_autocorrelation_of_the_code():
    r = c.autocorrelation()
    assert r[0] == 16
    assert sorted(k for k in range(16) if r[k] == -4) == [4, 7, 9, 12]
    assert set(r[1:]) <= {0, -4}


def test_autocorrelation_of_an_impulse_and_a_rotation():
    impulse = "1" + "0" * 15
    assert c.autocorrelation(impulse)[0] == 16
    assert c.autocorrelation(impulse)[1] == 12
    rotated = c.CODE[5:] + c.CODE[:5]
    assert list(c.autocorrelation(rotated)) == list(c.autocorrelation())


def test_ideal_correlation_gives_ideal_figures():
    y = periodic(48)
    assert c.dynamic_range_db(y, A, 16) == pytest.approx(24.0824, abs=1e-3)
    assert c.peak_to_sidelobe_db(y, 16) == pytest.approx(12.0412, abs=1e-3)
    assert c.lag_error_pct(y, A, 16) == pytest.approx(0, abs=1e-9)


def test_peak_falls_at_chip_15():
    y = periodic(48)
    assert int(np.argmax(y)) == 15
    assert y[31] == pytest.approx(16 * A)


def test_swapped_polarity_fails():
    y = -periodic(48)
    assert c.peak_to_sidelobe_db(y, 16) < 0
    assert c.dynamic_range_db(y, A, 16) < 0
    assert c.lag_error_pct(y, A, 16) == pytest.approx(200)


def test_peak_at_a_wrong_lag_gives_a_low_figure():
    y = np.roll(periodic(48), 3)
    assert c.peak_to_sidelobe_db(y, 16) < 0


def test_factor_of_two_is_seen():
    y = 0.5 * periodic(48)
    assert c.dynamic_range_db(y, A, 16) == pytest.approx(24.0824 - 6.0206, abs=1e-3)
    assert c.lag_error_pct(y, A, 16) == pytest.approx(50)
    assert c.peak_to_sidelobe_db(y, 16) == pytest.approx(12.0412, abs=1e-3)


@pytest.mark.parametrize("order", [(0.9, 1.0), (1.0, 0.9)])
def test_smallest_peak_and_worst_period_in_both_orders(order):
    y = periodic(48)
    y[31] *= order[0]
    y[47] *= order[1]
    assert c.dynamic_range_db(y, A, 16) == pytest.approx(24.0824 + 20 * np.log10(0.9), abs=1e-3)
    assert c.peak_to_sidelobe_db(y, 16) == pytest.approx(12.0412 + 20 * np.log10(0.9), abs=1e-3)


@pytest.mark.parametrize("where", [20, 40])
def test_largest_lag_error_anywhere(where):
    y = periodic(48)
    y[where] += 0.32 * A
    assert c.lag_error_pct(y, A, 16) == pytest.approx(2.0)


def test_fill_chips_are_not_measured():
    y = periodic(48)
    y[5] = 100 * A
    assert c.lag_error_pct(y, A, 16) == pytest.approx(0, abs=1e-9)


def test_fitted_slope_recovers_a_resistance():
    current = np.array([-4, 0, 16, 0, -4]) * A
    assert c.fitted_slope(current, 3000 * current) == pytest.approx(3000)


def test_fitted_slope_needs_spread():
    with pytest.raises(c.MeasureError):
        c.fitted_slope([1e-6] * 4, [0.1] * 4)


def test_samples_are_taken_at_chip_ends():
    assert c.chip_ends(100e-9, 25e-9, 3, before=0) == pytest.approx([125e-9, 150e-9, 175e-9])
    time = np.array([0, 1, 2.0])
    assert c.sample(time, np.array([0, 10, 20.0]), [0.5, 1.5]) == pytest.approx([5, 15])
    with pytest.raises(c.MeasureError):
        c.sample(time, time, [3.0])


def test_wrdata_reader(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    time, (first, second) = c.read_wrdata(str(good), 2)
    assert list(second) == [2, 4]
    with pytest.raises(c.MeasureError):
        c.read_wrdata(str(good), 3)
    with pytest.raises(c.MeasureError):
        c.read_wrdata(str(tmp_path / "missing.txt"), 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 2\n1e-9 x 1e-9 4\n")
    with pytest.raises(c.MeasureError):
        c.read_wrdata(str(garbled), 2)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(c.MeasureError):
        c.read_wrdata(str(empty), 2)


def test_values_reader(tmp_path):
    path = tmp_path / "timing.txt"
    path.write_text("t0 = 8.75E-08\ntc = 2.5E-08\n")
    assert c.read_values(str(path), ["t0", "tc"])["tc"] == pytest.approx(25e-9)
    with pytest.raises(c.MeasureError):
        c.read_values(str(path), ["t0", "fs"])
    path.write_text("t0 = nothing\n")
    with pytest.raises(c.MeasureError):
        c.read_values(str(path), ["t0"])


M_SEQUENCES = {7: "0010111", 15: "000111101011001"}


@pytest.mark.parametrize("length", [7, 15])
def test_m_sequences_have_flat_sidelobes(length):
    code = M_SEQUENCES[length]
    r = c.autocorrelation(code)
    assert r[0] == length
    assert set(r[1:]) == {-1}
    y = c.ideal(A, 4 * length, code)
    assert int(np.argmax(y[:length])) == length - 1
    assert c.peak_to_sidelobe_db(y, length, length) == pytest.approx(20 * np.log10(length), abs=1e-6)
    assert c.dynamic_range_db(y, A, length, length) == pytest.approx(20 * np.log10(length), abs=1e-6)
    assert c.lag_error_pct(y, A, length, code) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("lag", [3, 11])
def test_one_raised_sidelobe_sets_the_ratio(lag):
    y = periodic(48)
    y[16 + lag] = 8 * A
    assert c.peak_to_sidelobe_db(y, 16) == pytest.approx(20 * np.log10(16 / 8), abs=1e-6)


def test_peak_gain_shows_excess_gain():
    y = 1.1 * periodic(48)
    assert c.peak_gain(y, A, 16) == pytest.approx(1.1)
    assert c.dynamic_range_db(y, A, 16) > 24.0824


CASE = os.path.join(os.path.dirname(__file__), "cases", "corr_ideal")


def kept_run(tmp_path):
    for name in ("samples.txt", "timing.txt"):
        shutil.copy(os.path.join(CASE, name), tmp_path / name)
    shutil.copy(os.path.join(CASE, "ngspice_output.txt"), tmp_path / "run.log")
    return tmp_path


def test_kept_ngspice_output_gives_the_ideal_figures(tmp_path, capsys):
    corr.main(str(kept_run(tmp_path)))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["psr_db"]) == pytest.approx(12.0412, abs=1e-3)
    assert float(printed["dr_db"]) == pytest.approx(24.0824, abs=1e-3)
    assert float(printed["lag_err_pct"]) == pytest.approx(0, abs=1e-3)
    assert float(printed["peak_gain"]) == pytest.approx(1, abs=1e-4)
    assert float(printed["rt_fit_ohm"]) == pytest.approx(3000, rel=1e-3)
    assert float(printed["cpu_s"]) >= 0


@pytest.mark.parametrize("line, text", [("first_write = 8.75e-08", "first_write = 8.95e-08"),
                                         ("write_delay = 0", "write_delay = 2e-9"),
                                         ("rt = 3000.0", "rt = 5.0"),
                                         ("fs = 1e-05", "fs = ten")])
def test_corr_post_refuses_a_wrong_run(tmp_path, line, text):
    folder = kept_run(tmp_path)
    timing = (folder / "timing.txt").read_text()
    assert line in timing
    (folder / "timing.txt").write_text(timing.replace(line, text))
    with pytest.raises(c.MeasureError):
        corr.main(str(folder))


@pytest.mark.parametrize("damage", ["samples.txt", "run.log", "garble"])
def test_corr_post_refuses_missing_or_garbled_output(tmp_path, damage):
    folder = kept_run(tmp_path)
    if damage == "garble":
        rows = (folder / "samples.txt").read_text().splitlines()
        rows[10] = rows[10].replace("e", "x", 1)
        (folder / "samples.txt").write_text("\n".join(rows) + "\n")
    else:
        (folder / damage).unlink()
    with pytest.raises(c.MeasureError):
        corr.main(str(folder))
