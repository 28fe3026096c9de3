# Layout helpers shared by the block scripts

import fcntl
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# Import the PDK's PCell library under a lock. Its import writes and removes a fixed file in /tmp,
# so two layout builds at once (the sign-off builds its layout faults in parallel) broke one of them.
sys.path[0:0] = [str(KIT / "libs.tech/klayout/python"), str(KIT / "libs.tech/klayout/python/pycell4klayout-api/source/python")]
with open(Path(tempfile.gettempdir()) / "sg13g2_pycell_lib.lock", "w") as lock:
    fcntl.flock(lock, fcntl.LOCK_EX)
    import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

METAL = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1", "TopMetal1": "TopVia2"}
CONTACT = (6, 0)
ACTIV = (1, 0)
P_IMPLANT = (14, 0)
NWELL = (31, 0)
TIE_STEP = 0.5  # um, the step of the tie reach


class Canvas:
    """One block's layout and top cell, the kit cells made for it, and its list of DC paths."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.made = {}
        self.paths = []

    @staticmethod
    def snap(value):
        return round(value / 0.005) * 0.005

    def kit(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.made:
            self.made[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.made[key]

    def npn(self):
        if "npn13G2" not in self.made:
            library = db.Layout()
            library.read(str(KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
            self.made["npn13G2"] = self.layout.create_cell("npn13G2")
            self.made["npn13G2"].copy_tree(library.cell("npn13G2"))
        return self.made["npn13G2"]

    def label(self, metal, name, x, y):
        text = db.DText(name, db.DTrans(db.DVector(self.snap(x), self.snap(y))))
        self.top.shapes(self.layout.layer(METAL[metal], 25)).insert(text)

    def path(self, name, current, metal=None, stacks=()):
        record = {"name": name, "current": current}
        if metal is not None:
            layer, area, flow = metal
            record["metal"] = {"layer": layer, "box": [round(value, 3) for value in area], "flow": flow}
        record["stacks"] = [{"box": [round(value, 3) for value in area], "vias": list(vias)} for area, vias in stacks]
        self.paths.append(record)

    @staticmethod
    def around(x, y, half_width, half_height):
        return x - half_width, y - half_height, x + half_width, y + half_height

    def tie_reach(self, limit):
        """The least reach, in steps of TIE_STEP um, within which every part of each n+ diffusion outside
        the n-wells has a substrate tie; None beyond limit.

        A substrate tie is contacted p+ diffusion outside the n-wells. The kit's DRC deck passes a
        diffusion when any part of it lies near a tie, so this takes each part on its own.
        """
        def region(layer):
            return db.Region(self.top.begin_shapes_rec(self.layout.layer(*layer))).merged()

        activ, implant, wells = region(ACTIV), region(P_IMPLANT), region(NWELL)
        ties = ((activ & implant) - wells).interacting(region(CONTACT))
        diffusion = (activ - implant) - wells
        for step in range(1, round(limit / TIE_STEP) + 1):
            reach = step * TIE_STEP
            if (diffusion - ties.sized(round(reach / self.layout.dbu))).is_empty():
                return reach
        return None
