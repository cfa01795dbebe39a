"""Tests of the forked ringing runs"""

import numpy as np
import pytest

from chibiq import forked
from chibiq.sim import SimError

RC_DECK = """RC step
v1 in 0 dc 0
r1 in out 1k
c1 out 0 1n
.control
save v(out)
tran 10n 3u
wrdata out.txt v(out)
.endc
.end
"""


def test_split_control_finds_the_tran_line():
    body, before, tran, after = forked.split_control(RC_DECK)
    assert ".control" not in body and "r1 in out 1k" in body
    assert before == ["save v(out)"]
    assert tran == "tran 10n 3u"
    assert after == ["wrdata out.txt v(out)"]


@pytest.mark.parametrize("deck", [RC_DECK.replace(".control", "* no block").replace(".endc", ""),
                                  RC_DECK.replace("tran 10n 3u", "tran 10n 3u\ntran 10n 4u"),
                                  RC_DECK.replace("tran 10n 3u", "op")])
def test_split_control_rejects_other_blocks(deck):
    with pytest.raises(SimError):
        forked.split_control(deck)


def test_code_levels_set_each_bit():
    assert forked.code_levels(5, 1.8) == {"vt0": 1.8, "vt1": 0.0, "vt2": 1.8, "vt3": 0.0, "vt4": 0.0}
    assert forked.code_levels(16, 1.62) == {"vt0": 0.0, "vt1": 0.0, "vt2": 0.0, "vt3": 0.0, "vt4": 1.62}
    with pytest.raises(SimError):
        forked.code_levels(32, 1.8)


def test_header_vdd(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.62\n")
    assert forked.header_vdd(header) == 1.62
    header.write_text(".temp 27\n")
    with pytest.raises(SimError):
        forked.header_vdd(header)
    header.write_text(".param vdd=high\n")
    with pytest.raises(SimError):
        forked.header_vdd(header)


def test_copies_share_the_start_and_differ_after_the_switch(tmp_path):
    variants = {"raised": ["alter v1 dc = 1"], "kept": []}
    folders = forked.forked_runs(RC_DECK, 1e-6, variants, tmp_path, workers=2)
    raised = np.loadtxt(folders["raised"] / "out.txt")
    kept = np.loadtxt(folders["kept"] / "out.txt")

    # both are still at zero at the switch, then one charges with 1 us time constant
    assert np.all(np.abs(kept[:, 1]) < 1e-9)
    assert np.all(np.abs(raised[raised[:, 0] <= 1e-6, 1]) < 1e-9)
    at_two = np.interp(2e-6, raised[:, 0], raised[:, 1])
    assert abs(at_two - (1 - np.exp(-1))) < 0.01


def test_copy_that_fails_is_an_error(tmp_path):
    variants = {"kept": [], "broken": ["source missing_file.sp"]}
    with pytest.raises(SimError):
        forked.forked_runs(RC_DECK, 1e-6, variants, tmp_path, workers=2)
