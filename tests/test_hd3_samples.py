from pathlib import Path

import pytest

from geometrysizer import benches, hd3_samples, kit

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "line_driver.limits.toml"


def sample(seed, hd3_dbc, iq_ua):
    return {"seed": seed, "hd3_dbc": hd3_dbc, "vout_vpp": 0.6, "iq_ua": iq_ua}


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_summary_picks_worst_in_any_order(order):
    samples = [sample(1001, -52.0, 180.0), sample(1002, -44.6, 91.0), sample(1003, -58.0, 200.0)]
    result = hd3_samples.summary([samples[index] for index in order], -45.0)
    assert result["worst_dbc"] == -44.6 and result["worst_seed"] == 1002 and result["worst_iq_ua"] == 91.0
    assert result["least_dbc"] == -58.0
    assert result["mean_dbc"] == pytest.approx((-52.0 - 44.6 - 58.0) / 3)
    assert result["past_limit"] == 1 and result["count"] == 3
    assert result["least_iq_ua"] == 91.0


def test_limit_edge_counts():
    samples = [sample(1, -45.01, 150.0), sample(2, -45.0, 150.0), sample(3, -44.99, 150.0)]
    assert hd3_samples.summary(samples, -45.0)["past_limit"] == 1


def test_no_samples_refused():
    with pytest.raises(hd3_samples.SamplesError):
        hd3_samples.summary([], -45.0)


def test_row_limit_read_from_limits():
    assert hd3_samples.row_limit(LIMITS) == -45.0


def test_row_limit_missing(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "hd3_g4"\nfigure = "hd3_g4.hd3_dbc"\nmax = -45\n')
    with pytest.raises(hd3_samples.SamplesError, match="expected one row hd3_g13"):
        hd3_samples.row_limit(path)


def test_sample_deck_prints_output_currents_after_operating_point():
    corner = kit.find_corner(kit.corners_from_limits(LIMITS), "sf_cold")
    text = hd3_samples.sample_deck(["* header"], benches.CELLS, 1007, corner)
    lines = text.splitlines()
    assert ".option seed=1007" in lines
    at = lines.index(hd3_samples.OPERATING_POINT)
    assert lines[at + 1].startswith("let iq_outp_ua = 1e6 * @m.xdut.xcore.xnout_p.")
    assert lines[at + 2].startswith("let iq_outn_ua = 1e6 * @m.xdut.xcore.xnout_n.")
    assert lines.index("ac lin 1 5meg 5meg") > at
