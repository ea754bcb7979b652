from pathlib import Path

import pytest

from akebi_rxfront.testmode import load_constants

ROOT = Path(__file__).resolve().parent.parent
TT_LINE = ("tm_factors tt: lo_transition_db=-0.0106, parasitic_db=-0.0025, if_response_db=-0.0962, "
           "input_response_db=1.0344, tg_loss_db=-0.3295, static_mixer_db=10.354, mix_gain_db=7.363, closure_db=0.0064")


@pytest.fixture(scope="module")
def freeze(script):
    return script("freeze_testmode_constants")


def test_freeze_round_trip(freeze, tmp_path):
    stdout = "row tm_factor_tg_loss, met on the schematic\n" + TT_LINE + "\nNot a sign-off.\n"
    constants = freeze.parse_figures(stdout)
    assert constants.parasitic_db == -0.0025
    assert constants.input_response_db == 1.0344

    path = tmp_path / "constants.toml"
    path.write_text(freeze.render(constants))
    assert load_constants(path) == constants


@pytest.mark.parametrize(
    "stdout, message",
    [
        ("tm_factors ss_hot: parasitic_db=-0.1\n", "no line for tt"),
        (TT_LINE.replace("parasitic_db", "parasitic"), "printed no parasitic_db"),
        (TT_LINE.replace("=-0.0025", "=0.0025"), "parasitic_db .* is a gain"),
        (TT_LINE.replace("=-0.0025", "=nan"), "parasitic_db must be finite"),
        (TT_LINE.replace("=-0.0025", "=none"), "could not convert"),
    ],
)
def test_freeze_refuses_bad_output(freeze, stdout, message):
    with pytest.raises(ValueError, match=message):
        freeze.parse_figures(stdout)


def test_committed_constants_are_generated(freeze):
    path = ROOT / "benches" / "testmode_constants.toml"
    assert path.read_text() == freeze.render(load_constants(path))
