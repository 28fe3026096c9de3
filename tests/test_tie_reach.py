# Reach from n+ diffusion to a substrate tie, as the block scripts measure it

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from canvas import ACTIV, CONTACT, NWELL, P_IMPLANT, Canvas  # noqa: E402

# an n+ diffusion 1 x 30 um from the origin up, and a tie whose top edge lies 0.5 um below it
DIFFUSION = (0, 0, 1, 30)
TIE = (0, -1.5, 1, -0.5)
CUT = (0.4, -1.1, 0.56, -0.94)


def drawn(*shapes):
    canvas = Canvas("reach")
    for layer, box in shapes:
        canvas.top.shapes(canvas.layout.layer(*layer)).insert(db.DBox(*box))
    return canvas


def tie(box=TIE, cut=CUT):
    return [(ACTIV, box), (P_IMPLANT, box), (CONTACT, cut)]


def test_far_end_sets_the_reach():
    print("the diffusion's far end lies 30.5 um above the tie's top edge")
    canvas = drawn((ACTIV, DIFFUSION), *tie())
    assert canvas.tie_reach(40) == 30.5
    assert canvas.tie_reach(20) is None


def test_a_tie_beside_the_diffusion_halves_the_reach():
    print("a second tie 0.5 um to the right of the diffusion's top half")
    canvas = drawn((ACTIV, DIFFUSION), *tie(), *tie((1.5, 15, 2.3, 30), (1.8, 20, 1.96, 20.16)))
    assert canvas.tie_reach(40) <= 15.5


def test_uncontacted_p_diffusion_is_no_tie():
    print("the same tie without its contact leaves the diffusion untied")
    canvas = drawn((ACTIV, DIFFUSION), (ACTIV, TIE), (P_IMPLANT, TIE))
    assert canvas.tie_reach(40) is None


def test_diffusion_in_a_well_is_left_out():
    print("an n+ diffusion inside an n-well is a well tie, not substrate diffusion")
    canvas = drawn((ACTIV, DIFFUSION), (NWELL, (-0.5, -0.3, 1.5, 30.5)), *tie())
    assert canvas.tie_reach(40) == 0.5  # nothing left to tie, so the first step holds
