import math
import os
import re
import struct
import subprocess
from pathlib import Path

from tiles import tech as technology
from tiles.ota.benches import REFERENCE_UA
from tiles.ota.gmid import INSTANCE
from tiles.ota.netlist import cell_name


class BenchError(RuntimeError):
    pass


def signoff_paths():
    """Header, netlist and run folder that signoff hands a command bench."""
    try:
        return tuple(Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; run it from signoff") from None


def model_device(kit, instance, kind):
    """ngspice name of the kit's MOS model inside one instance of the OTA under test."""
    tech = technology.load(kit)
    model = tech.NMOS if kind == "nmos" else tech.PMOS
    return INSTANCE[kit].format(path=f"xdut.{instance.lower()}", model=model)


def circuit(kit, header, netlist, vcm, shift, load=None, inverting=None):
    """Lines of the ac bench's set-up around the OTA.

    The output is held at vcm + shift by dc feedback through 1 GH, or, with
    `inverting` given, inn is held at that level by a source instead.
    """
    lines = [
        f".include {header}",
        f".include {netlist}",
        f".param vcm={vcm} shift={shift}" + (f" cload={load}" if load is not None else ""),
        "Vdd vdd 0 {vdd}",
        f"Iref vdd ibias {REFERENCE_UA}u",
        "Vin inp 0 dc {vcm} ac 1",
        f"Xdut inp inn out ibias vdd 0 {cell_name(kit)}",
    ]
    if load is not None:
        lines.append("Cload out 0 {cload}")
    if inverting is None:
        lines += ["Vshift out fb {shift}", "Lfb fb inn 1G", "Cfb inn 0 1"]
    else:
        lines.append(f"Vinn inn 0 dc {inverting!r}")
    return lines


def run_ngspice(folder, name, deck, log_file=False):
    """Runs folder/name.sp in batch mode and returns its log; any failure raises BenchError.

    With `log_file` ngspice writes its own log, which keeps the warnings of a
    .control loop in order with its output.
    """
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log_path = folder / f"{name}.log"
    command = ["ngspice", "-b", *(["-o", str(log_path)] if log_file else []), str(path)]
    try:
        run = subprocess.run(command, capture_output=True, text=True, cwd=folder,
                             env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    if log_file:
        try:
            log = log_path.read_text()
        except OSError:
            raise BenchError(f"ngspice wrote no log for {path.name}") from None
    else:
        log = run.stdout + run.stderr
        log_path.write_text(log)
    if run.returncode != 0 or "error" in run.stderr.lower():
        raise BenchError(f"ngspice failed (exit {run.returncode}), see {log_path}")
    return log


# OPERATING POINT IN ONE PASS
# A let and a print for each device parameter cost more than the operating
# point itself on an extracted netlist, and their cost grows faster than
# their count (over five minutes for 18,200 of them). The benches save the
# vectors instead and write them once to a binary raw file.

SAVED_PER_LINE = 20
WRAPPED = re.compile(r"^[iv]\((@.*)\)$")


def save_lines(vectors):
    """save lines for ngspice vectors such as v(out) or @m.xdut.xm4.m<model>[gm]."""
    vectors = list(vectors)
    return [f"save {' '.join(vectors[start:start + SAVED_PER_LINE])}"
            for start in range(0, len(vectors), SAVED_PER_LINE)]


def read_raw(path):
    """Every vector of a binary ngspice raw file of one real point, by its name in lower case.

    The writer wraps a saved device parameter in i() or v() by its type, and
    that is taken off again, so the name is the one that was saved.
    """
    try:
        data = path.read_bytes()
    except OSError:
        raise BenchError(f"{path.name} was not written") from None
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise BenchError(f"{path.name} is not a binary raw file")
    lines = head.decode("ascii", "replace").splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path.name} has no readable count of variables and points") from None
    if fields.get("Flags", "").strip() != "real" or points != 1:
        raise BenchError(f"{path.name} holds {points} points of flags '{fields.get('Flags', '').strip()}', "
                         f"not one real point")
    if "Variables:" not in lines:
        raise BenchError(f"{path.name} has no list of variables")
    listed = lines[lines.index("Variables:") + 1:]
    names = []
    for index, line in enumerate(listed[:count]):
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise BenchError(f"{path.name}: unparsed variable line {line.strip()!r}")
        wrapped = WRAPPED.match(words[1])
        names.append((wrapped[1] if wrapped else words[1]).lower())
    if len(names) != count or len(body) != 8 * count:
        raise BenchError(f"{path.name} lists {len(names)} of {count} variables with {len(body)} bytes of values")
    values = struct.unpack(f"<{count}d", body)
    bad = next((name for name, value in zip(names, values) if not math.isfinite(value)), None)
    if bad:
        raise BenchError(f"{path.name}: {bad} is not finite")
    return dict(zip(names, values))


def read_vectors(path, vectors):
    """The value of each of `vectors` in a raw file; one that is missing raises."""
    found = read_raw(path)
    missing = [vector for vector in vectors if vector.lower() not in found]
    if missing:
        raise BenchError(f"{path.name} holds no {missing[0]}" + (f" nor {len(missing) - 1} other vectors"
                                                                   if len(missing) > 1 else ""))
    return {vector: found[vector.lower()] for vector in vectors}
