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
    # Pins held at a supply while the clocked arcs are measured ((pin, "vdd" or "0"), for example an
    # active-low reset held high), and further outputs ((pin, inverted)), each on a node of its own.
    ties: tuple = ()
    outputs: tuple = ()
    # Liberty's names of the flop's state and its complement, and its asynchronous clear (a Boolean of the
    # pins, "" for none)
    state: tuple = ("IQ", "IQ_N")
    clear: str = ""

    def all_outputs(self):
        """[(pin, inverted)] of every output, the main one first."""
        return [(self.output, self.output_inverted)] + list(self.outputs)


@dataclass(frozen=True)
class MonitorDevice:
    model: str
    polarity: str
    drawn_length_um: float
    extra: str = ""


@dataclass(frozen=True)
class Kit:
    name: str
    signoff_kit: str
    corners: dict
    spiceinit: tuple
    supplies: dict
    lef_path: str
    cells: dict = field(default_factory=dict)
    nominal_vdd: float = 0.0
    monitors: tuple = ()
    # Instance lengths and widths: sky130 scales plain numbers to um, sg13g2 takes metres.
    length_suffix: str = ""
    grid_um: float = 0.005
    # Read a model subset for the netlists in place of the whole corner section.
    subset: bool = False
    # Liberty's voltage maps ((name, "vdd" or "0")) and power pins ((name, pg_type, related bias pin or "",
    # physical connection or "")), and the pins every signal pin relates to
    voltage_maps: tuple = ()
    pg_pins: tuple = ()
    power_pin: str = ""
    ground_pin: str = ""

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
        return [_pdk(line, "models") for line in self.corner(corner).models]

    def spiceinit_text(self):
        return "\n".join(_pdk(line, ".spiceinit") for line in self.spiceinit) + "\n"

    def monitor(self, model):
        for device in self.monitors:
            if device.model == model:
                return device
        raise KitError(f"kit {self.name} has no monitor device {model!r}; it has "
                       f"{', '.join(device.model for device in self.monitors)}")


def _pdk(line, what):
    if "$PDK_ROOT" not in line:
        return line
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set, so the kit's {what} can't be found")
    return line.replace("$PDK_ROOT", root)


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
        nominal_vdd=1.8,
        monitors=(
            MonitorDevice("sky130_fd_pr__nfet_01v8", "n", 0.15),
            MonitorDevice("sky130_fd_pr__special_nfet_01v8", "n", 0.15),
            MonitorDevice("sky130_fd_pr__pfet_01v8_hvt", "p", 0.15),
        ),
        # The corner section reads every device of the kit, about 8 s a deck.
        subset=True,
        voltage_maps=(("VPWR", "vdd"), ("VPB", "vdd"), ("VGND", "0"), ("VNB", "0")),
        pg_pins=(("VGND", "primary_ground", "VNB", ""), ("VNB", "pwell", "", "device_layer"),
                 ("VPB", "nwell", "", "device_layer"), ("VPWR", "primary_power", "VPB", "")),
        power_pin="VPWR",
        ground_pin="VGND",
    ),
    "sg13g2": Kit(
        name="sg13g2",
        signoff_kit="ihp-sg13g2",
        corners={
            "typ": Corner("typ", "typ_1p20V_25C", 1.2, 25.0,
                          (".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",)),
        },
        # The kit's own .spiceinit loads these four; the PSP models need psp103.
        spiceinit=tuple(f"osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi'"
                        for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")),
        supplies={"VDD": "vdd", "VSS": "0"},
        lef_path="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
        cells={
            # RESET_B is active low, so the clocked arcs are measured with it held high.
            "sg13g2_dfrbp_1": CellRoles(clock="CLK", data="D", output="Q", ties=(("RESET_B", "vdd"),),
                                        outputs=(("Q_N", True),), state=("IQ", "IQN"), clear="!RESET_B"),
        },
        nominal_vdd=1.2,
        # The extracted cells carry pre_layout=0, so the monitors are read that way too.
        monitors=(
            MonitorDevice("sg13_lv_nmos", "n", 0.13, "pre_layout=0"),
            MonitorDevice("sg13_lv_pmos", "p", 0.13, "pre_layout=0"),
        ),
        length_suffix="u",
        voltage_maps=(("VDD", "vdd"), ("VSS", "0")),
        pg_pins=(("VDD", "primary_power", "", ""), ("VSS", "primary_ground", "", "")),
        power_pin="VDD",
        ground_pin="VSS",
    ),
}


def kit(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; the kits are {', '.join(sorted(KITS))}")
    return KITS[name]
