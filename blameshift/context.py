"""What every stage of one cell's characterisation shares: kit, corner, netlist, settings and pool."""

from pathlib import Path

from . import config as config_module
from . import kits, netlist
from .contour import PS
from .ray import Ray
from .decks import fill
from .modelset import ModelSet

FF = 1e-15
NS = 1e-9
PF = 1e-12


class Context:
    def __init__(self, settings, cell, pool, netlist_path, candidate=None):
        self.settings = settings
        self.kit = kits.kit(settings["kit"])
        self.corner = self.kit.corner(settings["corner"])
        self.extracted = Path(netlist_path).resolve()
        self.modelset = ModelSet(self.kit, self.corner.name, candidate,
                                 netlists=[(str(self.extracted), _text(self.extracted))])
        self.cell = cell
        self.roles = self.kit.roles(cell)
        self.ports = netlist.ports(self.extracted, cell)

        # Knob candidates: the decks call each wrapped model by its wrapper's name.
        wrapped = {model: self.modelset.device(model) for model in self.modelset.knobbed()}
        # A candidate's sizes may cover several cells, so each cell takes those at the sizes it draws
        # (run.characterize checks that every size is drawn by one of its cells).
        sizes = {model: self.modelset.geometry_sizes(model) for model in wrapped}
        sizes = {model: shapes for model, shapes in sizes.items() if shapes}
        if sizes:
            drawn = netlist.geometries(self.extracted, list(sizes))
            sizes = {model: {shape: knobs for shape, knobs in shapes.items() if shape in drawn[model]}
                     for model, shapes in sizes.items()}
            sizes = {model: shapes for model, shapes in sizes.items() if shapes}
        self.netlist = netlist.renamed(self.extracted, wrapped, sizes=sizes) if wrapped else self.extracted
        self.pool = pool
        self.vdd = self.corner.vdd
        sim, constraint = settings["sim"], settings["constraint"]
        self.step = sim["max_step_ps"] * PS
        self.per_deck = sim["instances_per_deck"]
        self.pushout = constraint["pushout"]
        self.constraint_load = constraint["load_ff"] * FF
        self.bound_limit = constraint["bound_limit_ps"] * PS
        self.rule = constraint["rule"]
        self.constraint_clock_slews = [value * NS for value in constraint["clock_slews_ns"]]
        self.constraint_data_slews = [value * NS for value in constraint["data_slews_ns"]]
        # Recovery and removal: (clock, reset slew) index points, the constraint grid's unless set apart
        from .config import reset_grid
        self.reset_clock_slews, self.reset_slews = ([value * NS for value in values] for values in reset_grid(settings))
        # Where whole contours and sensitivities are traced, a point of the constraint grid
        self.proof_pair = tuple(value * NS for value in constraint["proof_slews_ns"])
        # A CI sample traces each ray at the step that the full run's points file records for it.
        self.recorded_steps = {}
        if constraint.get("points"):
            from . import points
            self.recorded_steps = points.steps(constraint["points"].format(cell=cell), cell)
        self._head = None

    def head(self, step=None):
        if self._head is None:
            self._head = fill("head", models=self.modelset.text(), temp=self.corner.temp,
                              netlist=self.netlist, vdd=self.vdd)
        return self._head

    def output_node(self, pin, index):
        """The node an output pin drives in instance index: q0 for the main output, q_n0 for Q_N."""
        return f"q{index}" if pin == self.roles.output else f"{pin.lower()}{index}"

    def cell_line(self, index, nets=None):
        supplies = {pin: ("vdd" if net == "vdd" else "0") for pin, net in self.kit.supplies.items()}
        nets = dict(nets or {self.roles.clock: f"clk{index}", self.roles.data: f"d{index}",
                             self.roles.output: f"q{index}"}, **supplies)
        for pin, net in self.roles.ties:
            nets.setdefault(pin, net)
        for pin, _ in self.roles.outputs:
            nets.setdefault(pin, self.output_node(pin, index))
        return netlist.instance_line(str(index), self.cell, self.ports, nets)

    def ray(self, kind, length, fail_known, guess, near=False):
        """A ray whose walk from its guess starts at the near step where the guess carries another clock's move."""
        constraint = self.settings["constraint"]
        step = constraint["near_step_ps" if near else "search_step_ps"] * PS
        return Ray(kind, length, fail_known=fail_known, guess=guess, step=step,
                   per_round=constraint["probes_per_round"],
                   bracket=constraint["bracket_ps"] * PS, max_rounds=constraint["max_rounds"],
                   term=constraint["bisection_term_ps"] * PS)


def _text(path):
    if not path.is_file():
        raise kits.KitError(f"cell netlist {path} is missing")
    return path.read_text(errors="replace")


def spiceinit(settings):
    return kits.kit(settings["kit"]).spiceinit_text()


def load_settings(path):
    return config_module.load(path)
