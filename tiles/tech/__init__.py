import importlib
import math
from dataclasses import dataclass

KITS = {
    "sky130": "tiles.tech.sky130",
    "ihp-sg13g2": "tiles.tech.sg13g2",
}


class KitError(ValueError):
    pass


class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    name: str   # the kit's own rule name, as the DRC deck reports it
    nm: int


def load(kit):
    if kit not in KITS:
        raise KitError(f"unknown kit '{kit}' (known: {', '.join(sorted(KITS))})")
    return importlib.import_module(KITS[kit])


def to_nm(um):
    return int(round(um * 1000))


# CURRENT DERATING
# Each kit's current table holds at its own temperature. It is carried to the
# hot corner by Black's equation at equal lifetime, J2 = J1 exp(Ea / (n k) (1/T2 - 1/T1)).
HOT_CORNER = 125.0          # C
ACTIVATION_ENERGY = 0.9     # eV, aluminium-copper lines and tungsten-filled cuts alike
CURRENT_EXPONENT = 2
BOLTZMANN = 8.617333e-5     # eV/K


def derating(table_celsius, celsius=HOT_CORNER):
    """Factor on a current limit read at table_celsius for the same lifetime at celsius."""
    inverse = 1 / (celsius + 273.15) - 1 / (table_celsius + 273.15)
    return math.exp(ACTIVATION_ENERGY / (CURRENT_EXPONENT * BOLTZMANN) * inverse)
