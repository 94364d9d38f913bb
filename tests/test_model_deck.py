import numpy as np
import pytest

from pictil import model_deck, model_fit
from pictil.measure import MeasureError


def band_expression(text):
    start = text.index("bfband fband 0 v =")
    return text[start:text.index("* ILFD LOCK RANGE")]


def evaluate(expression, band, vctrl):
    """Value of the band source at a band code and vctrl, with pwl and the choice in Python."""
    body = " ".join(expression.split("=", 1)[1].replace("\n+", " ").split())

    def pwl(control, *points):
        xs, ys = np.array(points[0::2]), np.array(points[1::2])
        return float(np.interp(control, xs, ys))

    def choose(condition, first, second):
        return first if condition else second

    body = body.replace("(v(band) <", "choose(v(band) <").replace("?", ",").replace(" : ", ", ")
    body = body.replace("v(vctrl)", repr(vctrl)).replace("v(band)", repr(float(band)))
    return eval(body, {"pwl": pwl, "choose": choose})


def test_shared_shape_is_one_table_plus_offsets():
    fit = model_fit.nominal()
    offsets = model_deck.common_shape({band: model_fit.table(fit, band) for band in range(32)})
    assert offsets == pytest.approx([model_fit.BAND_STEP * band for band in range(32)], abs=1e-9)
    text = model_deck.render(fit, "test")
    assert band_expression(text).count("pwl(") == 1


def test_bands_of_their_own_keep_a_table_each():
    fit = model_fit.nominal()
    volts, ghz = fit.bands[5]
    fit.bands[5] = (volts, ghz + 0.1 * volts)
    tables = {band: model_fit.table(fit, band) for band in range(32)}
    assert model_deck.common_shape(tables) is None
    assert band_expression(model_deck.render(fit, "test")).count("pwl(") == 32


@pytest.mark.parametrize("band, vctrl", [(0, 0.6), (5, 0.3), (14, 0.9), (31, 1.1)])
def test_both_forms_give_the_fitted_frequency(band, vctrl):
    fit = model_fit.nominal()
    shared = evaluate(band_expression(model_deck.render(fit, "test")), band, vctrl)
    # six significant digits: 10 kHz at 6.4 GHz
    assert shared == pytest.approx(model_fit.frequency(fit, band, vctrl), abs=1e-5)
    volts, ghz = fit.bands[31]
    fit.bands[31] = (volts, ghz + 0.1 * volts)
    own = evaluate(band_expression(model_deck.render(fit, "test")), band, vctrl)
    assert own == pytest.approx(model_fit.frequency(fit, band, vctrl), abs=1e-5)


def test_render_fails_without_every_band():
    fit = model_fit.nominal()
    del fit.bands[7]
    with pytest.raises(MeasureError):
        model_deck.render(fit, "test")


def test_free_running_table_follows_the_array_code():
    fit = model_fit.nominal()
    fit.free = {code: 6.9 - 0.125 * code for code in range(8)}
    text = model_deck.render(fit, "test")
    line = text[text.index("bfree free 0 v ="):text.index("* PUMP")]
    body = " ".join(line.split("=", 1)[1].replace("\n+", " ").split())
    points = [float(word) for word in body[body.index(",") + 1:body.rindex(")")].split(",")]
    assert points[0::2] == [0, 1, 2, 3, 4, 5, 6, 7]
    assert points[1::2] == pytest.approx([6.9 - 0.125 * code for code in range(8)])
    del fit.free[5]
    with pytest.raises(MeasureError):
        model_deck.render(fit, "test")


def nudged(fit, share):
    """The fit with every number moved by a share of itself."""
    out = model_fit.nominal(fit.vdd)
    out.bands = {band: (volts, ghz * (1 + share)) for band, (volts, ghz) in fit.bands.items()}
    out.ilfd = {code: (low * (1 + share), high * (1 + share))
                for code, (low, high) in fit.ilfd.items()}
    out.free = {code: value * (1 + share) for code, value in fit.free.items()}
    out.iup_ua = [value * (1 + share) for value in fit.iup_ua]
    out.idn_ua = [value * (1 + share) for value in fit.idn_ua]
    for key in ("r1", "c1", "c2", "rpre", "up_delay", "dn_delay", "up_width", "dn_width",
                "prescaler_delay", "div2_delay", "refbuf_delay", "pump_edge"):
        setattr(out, key, getattr(fit, key) * (1 + share))
    return out


def test_last_bits_of_a_fit_do_not_reach_the_deck():
    # A fit that another machine's floating point moves by 1e-10 must write the same deck,
    # because the settling run turns any change of its deck into another residual.
    fit = model_fit.nominal()
    text = model_deck.render(fit, "test")
    assert model_deck.render(nudged(fit, 1e-10), "test") == text
    assert model_deck.render(nudged(fit, -1e-10), "test") == text
    assert model_deck.render(nudged(fit, 1e-4), "test") != text
