# ============================================================================
# test_tech.py : kit layer and rule lookup
# ============================================================================
import json

import pytest

from jiatap.tech import KitError, Tech

from .conftest import KIT


def test_layers_and_rules_come_from_the_kit(tech):
    assert tech.layer("Metal1") == (8, 0)
    assert tech.layer("Metal1.pin") == (8, 2)
    assert tech.layer("GatPoly") == (5, 0)
    assert tech.rule("M1_b") == pytest.approx(0.18)
    assert tech.grid == pytest.approx(0.005)


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        Tech("nokit", KIT)


def test_unknown_layer_and_rule_are_refused(tech):
    with pytest.raises(KitError):
        tech.layer("Metal9")
    with pytest.raises(KitError):
        tech.rule("M1_zz")


def test_missing_kit_files_fail(tmp_path):
    with pytest.raises(KitError, match="layer properties not found"):
        Tech("ihp-sg13g2", tmp_path)


def test_garbled_rule_file_fails(tmp_path):
    files = Tech("ihp-sg13g2", KIT).files
    (tmp_path / files["layers"]).parent.mkdir(parents=True)
    (tmp_path / files["layers"]).write_text((KIT / files["layers"]).read_text())
    (tmp_path / files["rules"]).parent.mkdir(parents=True)
    (tmp_path / files["rules"]).write_text('{"techParams": ')
    with pytest.raises(KitError, match="unreadable"):
        Tech("ihp-sg13g2", tmp_path)
    (tmp_path / files["rules"]).write_text(json.dumps({"Layers": {}}))
    with pytest.raises(KitError, match="unreadable"):
        Tech("ihp-sg13g2", tmp_path)


def test_pcell_limits_are_read_with_their_unit(tech):
    assert tech.microns("nmos_minW") == pytest.approx(0.15)
    assert tech.microns("pmos_minL") == pytest.approx(0.13)
    with pytest.raises(KitError):
        tech.microns("nmos_noW")
    with pytest.raises(KitError):
        tech.microns("grid")


def test_snap_rounds_up_to_the_grid(tech):
    assert tech.snap(0.1234) == pytest.approx(0.125)
    assert tech.snap(0.125) == pytest.approx(0.125)
