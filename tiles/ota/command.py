import os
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
