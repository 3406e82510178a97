import argparse
import functools
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tiles import tech as technology

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent

# SWEEP
WIDTH = 5.0         # um, one finger
STEP = 0.03         # V, gate sweep from 0 to the corner's vdd
LOW_VDS = 0.2       # V, the second drain voltage is vdd / 2 of the corner
LENGTHS = {"sky130": (0.15, 0.25, 0.5, 1.0, 2.0), "ihp-sg13g2": (0.13, 0.25, 0.5, 1.0, 2.0)}
KINDS = ("nmos", "pmos")
MOST_WORKERS = 3

COLUMNS = ("kind", "corner", "length_um", "vds_v", "vgs_v", "id_ua_um", "gm_id", "gm_gds", "gds_id",
           "cgg_ff_um", "cgs_ff_um", "cgd_ff_um", "cdb_ff_um", "cdd_ff_um", "vth_v", "vdsat_v", "ft_ghz")
NUMBERS = COLUMNS[2:]
FORMATS = {"length_um": "{:g}", "vds_v": "{:g}", "vgs_v": "{:g}"}

# OPERATING-POINT NAMES
# The model device inside a kit's wrapper is @m.<path>.msky130_fd_pr__nfet_01v8[gm]
# on sky130 (BSIM4) and @n.<path>.nsg13_lv_nmos[gm] on SG13G2 (PSP103 by OSDI),
# where <path> is the lower-case instance path (x1, xdut.xm1). Both print PMOS
# currents and voltages as magnitudes. BSIM4 gives its intrinsic cgs and cgd as
# dQg/dV, so negative, PSP as positive capacitances, and neither includes the
# overlaps, which are read apart.
INSTANCE = {"sky130": "m.{path}.m{model}", "ihp-sg13g2": "n.{path}.n{model}"}
READ = {
    "sky130": ("id", "gm", "gds", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "cgbo", "capbd"),
    "ihp-sg13g2": ("ids", "gm", "gds", "vth", "vdss", "cgg", "cgs", "cgd", "cdd", "cgsol", "cgdol", "cjd"),
}


class GmidError(ValueError):
    pass


def vector(kit, model, path, name):
    return f"@{INSTANCE[kit].format(path=path, model=model)}[{name}]"


def device_figures(kit, values):
    """Table figures of one device from its model's values, in SI units and whole width."""
    if kit == "sky130":
        current, gm, gds, vth, vdsat = values["id"], values["gm"], values["gds"], values["vth"], values["vdsat"]
        cgg = values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]
        cgs = -values["cgs"] + values["cgso"]
        cgd = -values["cgd"] + values["cgdo"]
        cdb = values["capbd"]
        cdd = values["cdd"] + values["cgdo"] + cdb
    else:
        current, gm, gds, vth, vdsat = values["ids"], values["gm"], values["gds"], values["vth"], values["vdss"]
        cgg = values["cgg"] + values["cgsol"] + values["cgdol"]
        cgs = values["cgs"] + values["cgsol"]
        cgd = values["cgd"] + values["cgdol"]
        cdb = values["cjd"]
        cdd = values["cdd"] + values["cgdol"] + cdb
    return current, gm, gds, vth, vdsat, cgg, cgs, cgd, cdb, cdd


# CORNERS AND MODELS

def corners(kit):
    tech = technology.load(kit)
    path = ROOT / "signoff" / f"ota_{tech.SUFFIX}.limits.toml"
    try:
        return tomllib.loads(path.read_text())["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise GmidError(f"no corners in {path}: {error}") from None


def _pdk():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GmidError("PDK_ROOT is not set")
    return Path(root)


def _sky130_section(library, name):
    text = library.read_text()
    found = re.search(rf"^\.lib {name}\s*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise GmidError(f"section {name} missing from {library}")
    for line in found[1].splitlines():
        if line.startswith(".include "):
            included = line.split()[1].strip("\"'")
            yield f".include {library.parent / included}"
        elif line.startswith("."):
            yield line


def models(kit, corner):
    """Model lines of a corner, the same files and sections that signoff writes into its run.sp."""
    pdk = _pdk()
    process, res, cap = corner["process"], corner.get("res", "typ"), corner.get("cap", "typ")
    if kit == "sky130":
        # The kit pairs its passive corners with typical transistors only, so
        # signoff swaps the corner's res and cap files into the process section.
        lines = list(_sky130_section(pdk / "sky130A/libs.tech/combined/sky130.lib.spice", process))
        if res != "typ":
            text = "\n".join(lines).replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
            lines = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}").split("\n")
        return lines
    folder = pdk / "ihp-sg13g2/libs.tech/ngspice/models"
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{res}", "CAP": f"cap_{cap}",
                "HBT": f"hbt_{corner.get('hbt', 'typ')}", "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    return [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()] + \
        [f".include {folder}/sg13g2_bondpad.lib"]


def startup(kit):
    """The .spiceinit of a run folder: one thread, and the OSDI models on SG13G2."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    if kit == "sky130":
        lines.append("set ngbehavior=hsa")
    else:
        lines += [f"osdi {path}" for path in sorted((_pdk() / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))]
    return "\n".join(lines) + "\n"


def header(kit, corner):
    lines = models(kit, corner)
    lines += [".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


# DEVICE LINES

def end_length(tech):
    """Source or drain extension of a one-finger device as tiles.primitives.mos draws it, in um."""
    rule = tech.RULES
    nm = max(rule["diff_extension"].nm,
             rule["contact_gate_space"].nm + rule["contact_size"].nm + rule["diff_contact_enclosure"].nm)
    return nm / 1000


def device_line(kit, name, kind, drain, gate, width, length):
    """One finger with the drawn source and drain areas, so the junction capacitance is that of the layout."""
    tech = technology.load(kit)
    model = tech.NMOS if kind == "nmos" else tech.PMOS
    end = end_length(tech)
    area, perimeter = width * end, 2 * (width + end)
    if tech.DEVICE_UNIT == "um":
        sizes = (f"L={length:g} W={width:g} nf=1 ad={area:.6g} as={area:.6g} "
                 f"pd={perimeter:.6g} ps={perimeter:.6g}")
    else:
        sizes = (f"w={width:g}u l={length:g}u ng=1 ad={area:.6g}p as={area:.6g}p "
                 f"pd={perimeter:.6g}u ps={perimeter:.6g}u")
    return f"X{name} {drain} {gate} 0 0 {model} {sizes}"


def source(name, node, kind, value):
    # PMOS sources are turned round, so every sweep value is a magnitude
    return f"{name} {node} 0 {value}" if kind == "nmos" else f"{name} 0 {node} {value}"


# SWEEP DECK

def gate_points(vdd):
    return np.round(np.arange(round(vdd / STEP) + 1) * STEP, 6)


def drain_points(corner):
    return (LOW_VDS, round(corner["vdd"] / 2, 6))


def sweep_deck(kit, corner, kind):
    tech = technology.load(kit)
    model = tech.NMOS if kind == "nmos" else tech.PMOS
    vdd = corner["vdd"]
    lines = [f"* gm/Id sweep, {kit} {corner['name']} {kind}", header(kit, corner).rstrip()]
    lines += [source("Vg", "g", kind, 0), source("Vd", "d", kind, LOW_VDS)]
    lines += [device_line(kit, index + 1, kind, "d", "g", WIDTH, length) for index, length in enumerate(LENGTHS[kit])]
    saved = [vector(kit, model, f"x{index + 1}", name)
             for index in range(len(LENGTHS[kit])) for name in READ[kit]]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(saved)}"]
    for vds in drain_points(corner):
        lines += [f"alter Vd dc = {vds:g}", f"dc Vg 0 {vdd:g} {STEP:g}", f"wrdata vds_{vds:g}.txt {' '.join(saved)}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


_ERROR = re.compile(r"^\s*(error|fatal)\b|error:|could not find a valid model|simulation\(s\) aborted|"
                    r"unable to open|no such (vector|command)|timestep too small|doAnalyses", re.I | re.M)


def run_ngspice(kit, folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    (folder / ".spiceinit").write_text(startup(kit))
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise GmidError("ngspice not found on PATH") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if _ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise GmidError(f"ngspice failed in {folder}: {errors[:3] or ['exit code ' + str(done.returncode)]}")
    return log


def _read_sweep(path, columns, points):
    try:
        rows = Path(path).read_text().splitlines()[1:]
        data = np.loadtxt(rows, ndmin=2) if rows else np.empty((0, 0))
    except (OSError, ValueError) as error:
        raise GmidError(f"unreadable sweep output {path}: {error}") from None
    if data.shape != (len(points), columns + 1) or not np.allclose(data[:, 0], points, atol=1e-6):
        raise GmidError(f"{path} holds {data.shape} values, expected {len(points)} gate points")
    return data


def sweep(kit, corner, kind, folder):
    """Rows of the table for one corner and kind, from one ngspice run."""
    run_ngspice(kit, folder, sweep_deck(kit, corner, kind))
    names = READ[kit]
    points = gate_points(corner["vdd"])
    rows = []
    for vds in drain_points(corner):
        data = _read_sweep(folder / f"vds_{vds:g}.txt", len(names) * len(LENGTHS[kit]), points)
        for index, length in enumerate(LENGTHS[kit]):
            block = data[:, 1 + index * len(names):1 + (index + 1) * len(names)]
            for vgs, values in zip(points, block):
                figures = device_figures(kit, dict(zip(names, values)))
                rows.append(_row(kind, corner["name"], length, vds, vgs, *figures))
    return rows


def _row(kind, corner, length, vds, vgs, current, gm, gds, vth, vdsat, cgg, cgs, cgd, cdb, cdd):
    def ratio(top, bottom):
        if not bottom > 0:
            raise GmidError(f"{kind} {corner} L={length} vds={vds} vgs={vgs}: current, gds or cgg not positive")
        return top / bottom

    per_um = 1 / WIDTH
    values = {
        "kind": kind, "corner": corner, "length_um": length, "vds_v": vds, "vgs_v": vgs,
        "id_ua_um": current * per_um * 1e6, "gm_id": ratio(gm, current), "gm_gds": ratio(gm, gds),
        "gds_id": ratio(gds, current), "cgg_ff_um": cgg * per_um * 1e15, "cgs_ff_um": cgs * per_um * 1e15,
        "cgd_ff_um": cgd * per_um * 1e15, "cdb_ff_um": cdb * per_um * 1e15, "cdd_ff_um": cdd * per_um * 1e15,
        "vth_v": vth, "vdsat_v": vdsat, "ft_ghz": ratio(gm, 2 * math.pi * cgg) * 1e-9,
    }
    return [FORMATS.get(name, "{:.4g}").format(values[name]) if name in NUMBERS else values[name]
            for name in COLUMNS]


# GENERATOR

def table_path(kit):
    return HERE / f"gmid_{technology.load(kit).SUFFIX}.csv"


def generate(kit, work, workers=MOST_WORKERS):
    tech = technology.load(kit)
    jobs = [(corner, kind) for corner in corners(kit) for kind in KINDS]
    with ThreadPoolExecutor(max_workers=min(workers, MOST_WORKERS)) as pool:
        results = list(pool.map(lambda job: sweep(kit, job[0], job[1], work / kit / f"{job[0]['name']}_{job[1]}"),
                                jobs))
    library = {"sky130": "sky130A/libs.tech/combined/sky130.lib.spice",
               "ihp-sg13g2": "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"}[kit]
    processes = ", ".join(sorted({corner["process"] for corner, _ in jobs}))
    lines = [f"# generated by python -m tiles.ota.gmid --kit {kit} from $PDK_ROOT/{library} ({processes}) "
             f"at the corners of signoff/ota_{tech.SUFFIX}.limits.toml, {tech.NMOS} and {tech.PMOS} "
             f"of W = {WIDTH:g} um in one finger, do not edit",
             ",".join(COLUMNS)]
    lines += [",".join(row) for rows in results for row in rows]
    path = table_path(kit)
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tiles.ota.gmid", description="Write the gm/Id tables of a kit.")
    parser.add_argument("--kit", action="append", choices=sorted(technology.KITS), required=True)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "gmid")
    parser.add_argument("--jobs", type=int, default=MOST_WORKERS, choices=range(1, MOST_WORKERS + 1))
    args = parser.parse_args(argv)
    for kit in args.kit:
        start = time.monotonic()
        path = generate(kit, args.work, args.jobs)
        print(f"{path.relative_to(ROOT)}: {path.stat().st_size // 1024} KB in {time.monotonic() - start:.0f} s")
    return 0


# LOADER

class Table:
    """The sweeps of one kit, keyed by (corner, kind, length, vds), each a dict of columns."""

    def __init__(self, kit, curves):
        self.kit = kit
        self.curves = curves

    def corners(self):
        return sorted({key[0] for key in self.curves})

    def lengths(self, corner, kind):
        return sorted({key[2] for key in self.curves if key[:2] == (corner, kind)})

    def drains(self, corner, kind, length):
        return sorted({key[3] for key in self.curves if key[:3] == (corner, kind, length)})

    def curve(self, corner, kind, length, vds):
        if corner not in self.corners():
            raise GmidError(f"{self.kit}: no corner {corner!r} in the table (has {', '.join(self.corners())})")
        if kind not in KINDS:
            raise GmidError(f"{self.kit}: no kind {kind!r} (nmos or pmos)")
        lengths = self.lengths(corner, kind)
        length = _match(length, lengths, f"{self.kit} {corner} {kind}: length {length} um")
        vds = _match(vds, self.drains(corner, kind, length), f"{self.kit} {corner} {kind} L={length}: vds {vds} V")
        return self.curves[(corner, kind, length, vds)]

    def branch(self, corner, kind, length, vds):
        """The last stretch of the sweep, up to vdd, on which gm/Id falls at every step."""
        ratio = self.curve(corner, kind, length, vds)["gm_id"]
        start = len(ratio) - 1
        while start > 0 and ratio[start - 1] > ratio[start]:
            start -= 1
        if start > len(ratio) - 2:
            raise GmidError(f"{self.kit} {corner} {kind} L={length} vds={vds}: gm/Id does not fall towards vdd")
        return slice(start, len(ratio))

    def span(self, corner, kind, length, vds):
        """Lowest and highest gm/Id that lookup accepts."""
        falling = self.curve(corner, kind, length, vds)["gm_id"][self.branch(corner, kind, length, vds)]
        return float(falling[-1]), float(falling[0])

    def lookup(self, corner, kind, length, gm_id, vds):
        """Every column at a gm/Id within span, without extrapolation."""
        curve = self.curve(corner, kind, length, vds)
        branch = self.branch(corner, kind, length, vds)
        falling = curve["gm_id"][branch]
        if not falling[-1] <= gm_id <= falling[0]:
            raise GmidError(f"{self.kit} {corner} {kind} L={length} vds={vds}: gm/Id {gm_id} outside the swept "
                            f"range {falling[-1]:.4g} to {falling[0]:.4g}")
        gate = curve["vgs_v"][branch]
        slopes = _monotone_slopes(gate, falling)
        index = min(int(np.searchsorted(-falling, -gm_id, side="right")) - 1, len(falling) - 2)
        step = gate[index + 1] - gate[index]
        ends = falling[index:index + 2]

        # bisection on the cubic, which is monotone between two rows
        low, high = 0.0, 1.0
        for _ in range(60):
            middle = (low + high) / 2
            if _hermite(middle, ends, slopes[index:index + 2] * step) > gm_id:
                low = middle
            else:
                high = middle
        fraction = (low + high) / 2
        vgs = float(gate[index] + fraction * step)

        # d ln(id) / d vgs is gm/Id itself, which gives the log-current cubic its slopes
        logs = np.log(curve["id_ua_um"][branch][index:index + 2])
        found = {"vgs_v": vgs, "gm_id": float(gm_id),
                 "id_ua_um": float(np.exp(_hermite(fraction, logs, ends * step)))}
        for name in NUMBERS:
            if name not in found and name not in ("length_um", "vds_v"):
                found[name] = float(np.interp(vgs, gate, curve[name][branch]))
        found["ft_ghz"] = gm_id * found["id_ua_um"] / (2 * math.pi * found["cgg_ff_um"])
        found.update(length_um=length, vds_v=vds)
        return found


def _hermite(fraction, values, slopes):
    t = fraction
    return ((2 * t**3 - 3 * t**2 + 1) * values[0] + (t**3 - 2 * t**2 + t) * slopes[0]
            + (-2 * t**3 + 3 * t**2) * values[1] + (t**3 - t**2) * slopes[1])


def _monotone_slopes(x, y):
    """Fritsch-Carlson slopes, so the cubic between two rows never overshoots them."""
    secants = np.diff(y) / np.diff(x)
    slopes = np.empty_like(y)
    slopes[0], slopes[-1] = secants[0], secants[-1]
    inner = secants[:-1] * secants[1:] > 0
    harmonic = 2 / (1 / np.where(inner, secants[:-1], 1) + 1 / np.where(inner, secants[1:], 1))
    slopes[1:-1] = np.where(inner, harmonic, 0)
    return slopes


def _match(value, choices, what):
    for choice in choices:
        if abs(float(value) - choice) < 1e-6:
            return choice
    raise GmidError(f"{what} is not in the table (has {', '.join(f'{choice:g}' for choice in choices)})")


def read(kit, path):
    technology.load(kit)
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise GmidError(f"gm/Id table of {kit} not readable: {error}") from None
    if not lines or not lines[0].startswith("# generated by python -m tiles.ota.gmid"):
        raise GmidError(f"{path}: first line does not name its generator")
    if len(lines) < 3 or lines[1].split(",") != list(COLUMNS):
        raise GmidError(f"{path}: header is not {','.join(COLUMNS)}")
    groups = {}
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        if len(fields) != len(COLUMNS) or fields[0] not in KINDS or not fields[1]:
            raise GmidError(f"{path}:{number}: malformed row")
        try:
            values = [float(field) for field in fields[2:]]
        except ValueError:
            raise GmidError(f"{path}:{number}: not a number") from None
        key = (fields[1], fields[0], values[0], values[1])
        groups.setdefault(key, []).append(values)
    curves = {}
    for key, rows in groups.items():
        data = np.array(rows)
        if len(data) < 2 or not np.all(np.diff(data[:, 2]) > 0):
            raise GmidError(f"{path}: sweep {key} is short or its gate voltage does not rise")
        if not np.all(np.isfinite(data)) or not np.all(data[:, 3] > 0):
            raise GmidError(f"{path}: sweep {key} holds a value that is not finite or a current that is not positive")
        curves[key] = {name: data[:, index] for index, name in enumerate(NUMBERS)}
    return Table(kit, curves)


@functools.lru_cache(maxsize=None)
def load(kit):
    return read(kit, table_path(kit))


def lookup(kit, corner, kind, length, gm_id, vds):
    return load(kit).lookup(corner, kind, length, gm_id, vds)


if __name__ == "__main__":
    sys.exit(main())
