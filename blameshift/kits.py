"""Kit table: model lines, supply, corner and pin roles for each kit the project characterises."""

import os
from dataclasses import dataclass, field

from . import BlameshiftError


class KitError(BlameshiftError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    liberty_name: str
    vdd: float
    temp: float
    models: tuple


@dataclass(frozen=True)
class CellRoles:
    clock: str
    data: str
    output: str
    clock_edge: str = "rising"
    output_inverted: bool = False


@dataclass(frozen=True)
class Kit:
    name: str
    signoff_kit: str
    corners: dict
    spiceinit: tuple
    supplies: dict
    lef_path: str
    cells: dict = field(default_factory=dict)

    def lef(self):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set, so the kit's LEF can't be found")
        return self.lef_path.replace("$PDK_ROOT", root)

    def corner(self, name):
        if name not in self.corners:
            raise KitError(f"kit {self.name} has no corner {name!r}; it has {', '.join(sorted(self.corners))}")
        return self.corners[name]

    def roles(self, cell):
        if cell not in self.cells:
            raise KitError(f"kit {self.name} has no characterised cell {cell!r}; it has {', '.join(sorted(self.cells))}")
        return self.cells[cell]

    def model_lines(self, corner):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set, so the kit's models can't be found")
        return [line.replace("$PDK_ROOT", root) for line in self.corner(corner).models]


KITS = {
    "sky130hd": Kit(
        name="sky130hd",
        signoff_kit="sky130hd",
        corners={
            "tt": Corner("tt", "tt_025C_1v80", 1.8, 25.0,
                         (".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt",)),
        },
        # The kit's BSIM compatibility mode, as its own spinit sets it.
        spiceinit=("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"),
        supplies={"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"},
        lef_path="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
        cells={
            "sky130_fd_sc_hd__dfxtp_1": CellRoles(clock="CLK", data="D", output="Q"),
        },
    ),
}


def kit(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; the kits are {', '.join(sorted(KITS))}")
    return KITS[name]
