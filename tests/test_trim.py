# ============================================================================
# tests/test_trim.py   Trim procedure against synthetic trim DACs
# ============================================================================
import math

import pytest

from azot import trim

STEP = 0.83


def readings(offset):
    return offset(trim.CODE_LOW), offset(trim.CODE_HIGH)


def linear(zero_code, step=STEP):
    return lambda code: step * (code - zero_code)


@pytest.mark.parametrize("zero_code, expected", [(12.3, 12), (20.6, 21), (4.0, 4), (27.4, 27)])
def test_code_at_zero_crossing(zero_code, expected):
    assert trim.trim_code(*readings(linear(zero_code))) == expected


def test_slope_and_intercept():
    slope, intercept = trim.fit(*readings(linear(10.0)))
    assert slope == pytest.approx(0.83, abs=1e-12)
    assert intercept == pytest.approx(-8.3, abs=1e-12)


def test_step_scale_matters():
    # A procedure that halved or doubled the slope would move this code.
    assert trim.trim_code(*readings(linear(24.0))) == 24
    assert trim.trim_code(*readings(linear(24.0, step=0.6))) == 24


def test_clamped_to_range():
    assert trim.trim_code(*readings(linear(-3.0))) == 0
    assert trim.trim_code(*readings(linear(40.0))) == 31


def test_wrong_sign_refused():
    with pytest.raises(trim.TrimError, match="slope"):
        trim.trim_code(*readings(linear(15.0, step=-STEP)))


def test_swapped_readings_refused():
    low, high = readings(linear(15.0))
    with pytest.raises(trim.TrimError):
        trim.trim_code(high, low)


@pytest.mark.parametrize("factor, accepted", [(0.55, False), (0.65, True), (1.35, True), (1.45, False)])
def test_slope_window(factor, accepted):
    values = readings(linear(15.0, step=STEP * factor))
    if accepted:
        assert trim.trim_code(*values) == 15
    else:
        with pytest.raises(trim.TrimError):
            trim.trim_code(*values)


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), -float("inf"), "", "abc", "1.2.3"])
def test_bad_reading_refused(bad):
    with pytest.raises(trim.TrimError):
        trim.trim_code(bad, 10.0)
    with pytest.raises(trim.TrimError):
        trim.trim_code(-10.0, bad)


@pytest.mark.parametrize("sign", [+1, -1])
def test_inl_at_fit_points_and_chosen_code(sign):
    # +0.05 code of INL at codes 4 and 27 and -0.05 code elsewhere, then the reverse.
    worst = 0.0
    for tenth in range(60, 261):
        zero_code = tenth / 10

        def offset(code):
            inl = 0.05 if code in (trim.CODE_LOW, trim.CODE_HIGH) else -0.05
            return STEP * (code - zero_code + sign * inl)

        code = trim.trim_code(*readings(offset))
        worst = max(worst, abs(offset(code)))
    assert worst <= 0.50
    assert worst > 0.45


def test_command_line(capsys):
    trim.main(["-6.64", "12.45"])
    assert capsys.readouterr().out.strip() == "12"
    with pytest.raises(SystemExit, match="refused"):
        trim.main(["12.45", "-6.64"])
    with pytest.raises(SystemExit, match="usage"):
        trim.main(["1.0"])
