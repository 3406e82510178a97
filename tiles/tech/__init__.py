import importlib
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
