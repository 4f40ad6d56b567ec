# ==============================================================================
# kit.py                     The kit's inductor rules
# ==============================================================================
# Sources: "SG13G2 Layout Rules", 5.25 TopMetal2 (TM2.a, TM2.b; TM2.bR not checked in IND,
# its note 1 and 6.12 Inductors); the kit's PyCells inductor2 and inductor3 (w >= 2 um,
# s >= 2.1 um, integer turns, 0.01 um grid). The stricter set holds.
from dataclasses import dataclass


@dataclass(frozen=True)
class InductorRules:
    name: str
    w_min_um: float
    s_min_um: float
    turns_min: int
    grid_um: float

    def check_turns(self, n, name):
        from .case import InputError
        if abs(n - round(n)) > 1e-9:
            raise InputError(name, f"{n:g}: the kit's symmetric coil takes integer turns")
        if n < self.turns_min:
            raise InputError(name, f"{n:g}: the kit's centre-tapped coil needs at least {self.turns_min} turns")

    def check_width(self, w_um, name):
        from .case import InputError
        if w_um < self.w_min_um - 1e-9:
            raise InputError(name, f"{w_um:g} um is below the kit's minimum TopMetal2 width {self.w_min_um:g} um")

    def check_spacing(self, s_um, name):
        from .case import InputError
        if s_um < self.s_min_um - 1e-9:
            raise InputError(name, f"{s_um:g} um is below the kit's minimum inductor spacing {self.s_min_um:g} um")

    def check_grid(self, grid_um, name):
        from .case import InputError
        ratio = grid_um / self.grid_um
        if ratio < 1 - 1e-9 or abs(ratio - round(ratio)) > 1e-6:
            raise InputError(name, f"{grid_um:g} um is not a multiple of the kit's {self.grid_um:g} um grid")

    def check_grid_value(self, value_um, name):
        from .case import InputError
        ratio = value_um / self.grid_um
        if abs(ratio - round(ratio)) > 1e-6:
            raise InputError(name, f"{value_um:g} um is off the kit's {self.grid_um:g} um grid")


KITS = {"ihp-sg13g2": InductorRules("ihp-sg13g2", w_min_um=2.0, s_min_um=2.1, turns_min=2, grid_um=0.01)}
