import pytest

from benches import trim_range

OTA_LOG = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
           "fold_p = 6.1234567891e-01\nfold_n = 6.1334567891e-01\nvolts_per_amp = 3.1400000000e+04\n"
           "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
           "fold_p = 5.9000000000e-01\nfold_n = 5.8000000000e-01\nvolts_per_amp = 1.5700000000e+05\n")


def test_levels_come_in_speed_order():
    found = trim_range.levels(OTA_LOG)
    assert found["fold_p"] == [0.61234567891, 0.59]
    assert found["fold_n"] == [0.61334567891, 0.58]
    assert found["volts_per_amp"] == [3.14e4, 1.57e5]


def test_code_params_carry_each_speed_in_full_precision():
    cards = trim_range.code_params(trim_range.levels(OTA_LOG))
    assert cards == [".param fold_p0=0.61234567891 fold_n0=0.61334567891 vpa0=31400.0",
                     ".param fold_p1=0.59 fold_n1=0.58 vpa1=157000.0"]


def test_a_speed_left_out_fails():
    with pytest.raises(trim_range.BenchError, match="1 times, not 2"):
        trim_range.levels(OTA_LOG.split("Doing analysis", 2)[1])


@pytest.mark.parametrize("bad, message", [("volts_per_amp = 1.5700000000e+05", "volts_per_amp = -1.57e5"),
                                          ("fold_n = 5.8000000000e-01", "fold_n = nan")])
def test_a_garbled_or_negative_level_fails(bad, message):
    with pytest.raises(trim_range.BenchError):
        trim_range.levels(OTA_LOG.replace(bad, message))


def test_a_log_without_levels_fails():
    with pytest.raises(trim_range.BenchError, match="printed no fold_p"):
        trim_range.levels("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
