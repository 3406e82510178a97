import tomllib
from pathlib import Path


def rows(text):
    keys = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key = line.split()[0]
        if ":" not in key:
            raise ValueError(f"pending line {number}: '{line.strip()}' has no NAME:CHECK key")
        keys.append(key)
    return keys


def has_layout(config):
    library = config.get("library", {})
    if library.get("layout") and library.get("cells"):
        return True
    return any(cell.get("layout") for cell in config.get("cell", []))


def stale_wildcards(pending_text, config_paths):
    """Rows NAME:* whose configuration NAME names a layout for its cells."""
    wildcards = {key.split(":")[0] for key in rows(pending_text) if key.endswith(":*") and key.count(":") == 1}
    stale = []
    for path in config_paths:
        path = Path(path)
        config = tomllib.loads(path.read_text())
        name = config.get("name", path.stem)
        if name in wildcards and has_layout(config):
            stale.append(f"{name}:*")
    return sorted(stale)
