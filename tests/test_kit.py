import pytest

from henquad.kit import Kit, KitError
from conftest import ROOT, run_klayout


def test_layers_and_rules_come_from_the_kit():
    kit = Kit()
    assert kit.layer("Metal1.drawing") == (8, 0)
    assert kit.layer("Metal2.pin") == (10, 2)
    assert kit.rule("Cnt_a") == pytest.approx(0.16)
    assert kit.rule("M1_b") == pytest.approx(0.18)


def test_unknown_layer_and_rule_are_refused():
    kit = Kit()
    with pytest.raises(KitError, match="unknown layer 'Metal9.drawing'"):
        kit.layer("Metal9.drawing")
    with pytest.raises(KitError, match="unknown rule 'M9_a'"):
        kit.rule("M9_a")


def test_other_technology_is_refused():
    with pytest.raises(KitError, match="'nokit' is not on this machine"):
        Kit("nokit")


def test_missing_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Kit()


def test_missing_kit_folder_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="kit folder .* is missing"):
        Kit()


def test_missing_klayout_path_is_refused(monkeypatch, tmp_path):
    monkeypatch.delenv("KLAYOUT_PATH", raising=False)
    with pytest.raises(KitError, match="KLAYOUT_PATH is not set"):
        Kit()
    monkeypatch.setenv("KLAYOUT_PATH", str(tmp_path))
    with pytest.raises(KitError, match="holds no tech"):
        Kit()


PCELL_SCRIPT = """
import sys
sys.path.insert(0, {root!r})
from henquad.kit import Kit, KitError
kit = Kit()
layout = kit.new_layout()
try:
    cell = kit.pcell(layout, name, **dict(item.split(":") for item in parameters.split(",") if item))
except KitError as error:
    print(error, file=sys.stderr)
    sys.exit(3)
emitters = layout.layer(*kit.layer("EmWind.drawing"))
print("emitters", cell.shapes(emitters).size())
"""


@pytest.fixture
def pcell_script(tmp_path):
    script = tmp_path / "pcell.py"
    script.write_text(PCELL_SCRIPT.format(root=str(ROOT)))
    return script


def test_pcell_takes_parameters_as_strings(pcell_script):
    done = run_klayout(pcell_script, "name=npn13G2", "parameters=Nx:3")
    assert done.returncode == 0, done.stderr
    assert "emitters 3" in done.stdout


def test_unknown_pcell_and_parameter_are_refused(pcell_script):
    done = run_klayout(pcell_script, "name=npn99", "parameters=")
    assert done.returncode == 3
    assert "unknown PCell 'npn99'" in done.stderr
    done = run_klayout(pcell_script, "name=npn13G2", "parameters=Nz:2")
    assert done.returncode == 3
    assert "has no parameter Nz" in done.stderr
