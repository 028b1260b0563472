import numpy as np
import pytest

from gruvane_measure import MeasureError
from gruvane_measure.spectrum import (code_error, coherent_bins, dbfs_amplitude_lsb, ideal_codes,
                                      ideal_sfdr_dbc, ideal_sndr_db, sfdr_dbc, sine, sndr_db)

K = np.arange(32)


def tone(bin_, amplitude, n=32):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(n) / n + 0.7)


def test_bins_hold_mean_square_power():
    record = 16 + tone(3, 10) + tone(9, 0.1) + 0.2 * (-1.0) ** K
    power = coherent_bins(record, 3)
    assert power.size == 17
    assert power[0] == pytest.approx(256)
    assert power[3] == pytest.approx(50)
    assert power[9] == pytest.approx(0.005)
    assert power[16] == pytest.approx(0.04)
    assert np.delete(power, [0, 3, 9, 16]) == pytest.approx(0, abs=1e-20)


def test_sfdr_and_sndr_of_known_spurs():
    record = 16 + tone(3, 10) + tone(9, 0.1) + tone(5, 0.05)
    assert sfdr_dbc(record, 3) == pytest.approx(40.0, abs=1e-9)
    assert sndr_db(record, 3) == pytest.approx(10 * np.log10(100 / (0.01 + 0.0025)), abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.1, 0.05), (0.05, 0.1)])
def test_sfdr_takes_the_largest_spur(first, second):
    record = tone(3, 10) + tone(5, first) + tone(11, second)
    assert sfdr_dbc(record, 3) == pytest.approx(40.0, abs=1e-9)


def test_nyquist_spur_counts_once():
    record = tone(3, 10) + 0.1 * (-1.0) ** K
    assert sfdr_dbc(record, 3) == pytest.approx(10 * np.log10(50 / 0.01), abs=1e-9)


def test_dc_is_left_out():
    assert sfdr_dbc(100 + tone(3, 10) + tone(7, 0.1), 3) == pytest.approx(40.0, abs=1e-9)


def test_wrong_bin_reads_low():
    record = tone(3, 10) + tone(9, 0.1)
    assert sfdr_dbc(record, 9) == pytest.approx(-40.0, abs=1e-9)


def test_record_must_be_coherent_and_clean():
    with pytest.raises(MeasureError, match="not a whole number"):
        sfdr_dbc(tone(3, 10), 3.5)
    with pytest.raises(MeasureError, match="outside"):
        sfdr_dbc(tone(3, 10), 16)
    with pytest.raises(MeasureError, match="cycles: missing"):
        sndr_db(tone(3, 10), None)
    with pytest.raises(MeasureError, match="not finite"):
        sfdr_dbc(np.append(tone(3, 10)[:-1], np.nan), 3)
    with pytest.raises(MeasureError, match="at least"):
        coherent_bins([], 1)
    with pytest.raises(MeasureError, match="no power in the signal bin"):
        sfdr_dbc(np.full(32, 16.0), 3)


def test_ideal_codes_transitions():
    lsb = 0.02
    v = np.array([-1.0, -16 * lsb, -15.5 * lsb, -0.5 * lsb, 0.0, 0.5 * lsb, 14.999 * lsb, 15 * lsb, 1.0])
    assert list(ideal_codes(v, lsb)) == [0, 0, 0, 15, 16, 16, 30, 31, 31]


def test_ideal_codes_every_centre():
    lsb = 0.0213
    centres = (np.arange(32) - 15.5) * lsb
    assert list(ideal_codes(centres, lsb)) == list(range(32))
    assert list(ideal_codes(-centres, lsb)) == list(range(31, -1, -1))


def test_sine_vector():
    v = sine(32, 3, 0.4, 0.3, offset=0.01)
    assert v[0] == pytest.approx(0.01 + 0.4 * np.sin(0.3))
    assert v[5] == pytest.approx(0.01 + 0.4 * np.sin(2 * np.pi * 15 / 32 + 0.3))
    with pytest.raises(MeasureError):
        sine(32, 3, None, 0.3)


def test_code_error():
    assert code_error([3, 4, 5, 9], [3, 5, 5, 7]) == 2
    assert code_error([7, 4], [3, 6]) == 4
    assert code_error([3.0, 4.0], [3, 4]) == 0
    with pytest.raises(MeasureError, match="2 codes against 3"):
        code_error([1, 2], [1, 2, 3])
    with pytest.raises(MeasureError, match="not whole"):
        code_error([1.5, 2], [1, 2])
    with pytest.raises(MeasureError):
        code_error([], [])


def test_ideal_sfdr_of_the_convert_stimulus():
    amplitude = dbfs_amplitude_lsb(-0.5)
    assert amplitude == pytest.approx(15.105, abs=1e-3)
    assert ideal_sfdr_dbc(32, 3, amplitude, 0.3) == pytest.approx(37.3, abs=0.2)
    worst = min(ideal_sfdr_dbc(32, 3, amplitude, phase) for phase in np.linspace(0, 2 * np.pi, 721))
    assert worst == pytest.approx(34.2, abs=0.2)


def test_ideal_sndr_of_the_model_stimulus():
    amplitude = dbfs_amplitude_lsb(-0.5)
    assert ideal_sndr_db(1024, 163, amplitude, 0.3) == pytest.approx(30.9, abs=0.2)
