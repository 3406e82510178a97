import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

from tiles.checks.layout import CheckError

DECK = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
CAP_MODELS = ("cap_cmim",)


def deck_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set, so the kit's LVS deck can't be found")
    path = Path(root) / DECK
    if not path.is_file():
        raise CheckError(f"{path}: the kit's LVS deck is missing")
    return path


def kit_netlist(text):
    """The schematic as the kit's deck compares it.

    The simulation netlist calls each MOS and MIM capacitor as a subcircuit
    (X), as the kit's ngspice models need. The deck's reader only turns M and
    C elements into devices, and an X call to an undefined sg13_lv_nmos leaves
    an empty schematic, so those lines are given their device letter here.

    The deck also drops every device whose terminals all sit on one net from
    the extracted netlist (purge_devices, with the RF MOS mapping) but not from
    the schematic. Such devices (dummies with every terminal on the body, MIM
    dummies with both plates on one net) are dropped here too, so both sides
    are reduced alike. Nothing else on any line changes.
    """
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][:1].upper() == "X":
            nodes = [field for field in fields[1:] if "=" not in field]
            model = nodes.pop().lower() if nodes else ""
            if model in MOS_MODELS + CAP_MODELS:
                if len({node.lower() for node in nodes}) == 1:
                    continue
                line = ("M" if model in MOS_MODELS else "C") + line[1:]
        lines.append(line)
    return "\n".join(lines) + "\n"


def run(gds, run_dir, netlist=None, topcell=None, extra=()):
    """Run the kit's deck in deep mode, comparing with netlist, or extracting only when it is None."""
    # The deck runs in run_dir, so both paths are made absolute first.
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise CheckError(f"{gds}: no such GDS")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(deck_path()), f"--layout={gds}", f"--run_dir={run_dir}", "--run_mode=deep"]
    if netlist is None:
        command.append("--net_only")
    else:
        command.append(f"--netlist={Path(netlist).resolve()}")
    if topcell:
        command.append(f"--topcell={topcell}")
    command += list(extra)
    finished = subprocess.run(command, cwd=run_dir, capture_output=True, text=True)
    (run_dir / "deck.out").write_text(finished.stdout + finished.stderr)
    if finished.returncode != 0:
        tail = (finished.stderr.strip() or finished.stdout.strip() or "no message").splitlines()[-3:]
        raise CheckError(f"{gds.name}: the kit's LVS deck exited with {finished.returncode}: {' / '.join(tail)}")
    return finished


def only_file(run_dir, pattern, what):
    found = sorted(Path(run_dir).glob(pattern))
    if len(found) != 1:
        raise CheckError(f"{run_dir}: {len(found)} {what} files, expected one")
    return found[0]


# COMPARISON RESULT

def comparison_failures(lvsdb):
    """What the kit's comparison found wrong in an .lvsdb, as lines; empty when every circuit matches."""
    lvsdb = Path(lvsdb)
    if not lvsdb.is_file():
        raise CheckError(f"{lvsdb}: no LVS database")
    database = kdb.LayoutVsSchematic()
    try:
        database.read(str(lvsdb))
    except RuntimeError as error:
        raise CheckError(f"{lvsdb}: not a readable LVS database ({error})") from None
    reference = database.reference
    xref = database.xref()
    if reference is None or xref is None:
        raise CheckError(f"{lvsdb}: no schematic or no cross-reference in the database")
    if not any(True for circuit in reference.each_circuit() for _ in circuit.each_device()):
        return ["the schematic read by the deck holds no device"]

    failures = []
    pairs = list(xref.each_circuit_pair())
    if not pairs:
        raise CheckError(f"{lvsdb}: no circuit pairs in the cross-reference")
    for pair in pairs:
        layout, schematic = pair.first(), pair.second()
        name = (layout or schematic).name
        if layout is None or schematic is None:
            side = "layout" if layout is None else "schematic"
            failures.append(f"circuit {name}: missing on the {side} side")
            continue
        if pair.status() == kdb.NetlistCrossReference.Match:
            failures += renamed_ports(xref, pair)
            continue
        failures.append(f"circuit {name}: {status_name(pair.status())}")
        for kind, each in (("net", xref.each_net_pair), ("device", xref.each_device_pair),
                           ("pin", xref.each_pin_pair)):
            for item in each(pair):
                if item.status() != kdb.NetlistCrossReference.Match:
                    left = item.first().expanded_name() if item.first() else "-"
                    right = item.second().expanded_name() if item.second() else "-"
                    failures.append(f"  {kind} {left} / {right}: {status_name(item.status())}")
    return failures


def renamed_ports(xref, pair):
    """Ports that the deck paired although their names differ.

    The deck pairs a cell's ports by the circuit's topology alone, so a
    one-device cell with its gate and source labels swapped still matches.
    The paired ports must therefore also carry the same name (the schematic
    side is read in capitals).
    """
    failures = []
    for item in xref.each_pin_pair(pair):
        layout, schematic = item.first(), item.second()
        if layout is None or schematic is None:
            continue
        if layout.name().lower() != schematic.name().lower():
            failures.append(f"  port {layout.name()} in the layout is paired with {schematic.name()} "
                            f"in the schematic")
    if failures:
        failures.insert(0, f"circuit {pair.first().name}: matched with renamed ports")
    return failures


def status_name(status):
    for name in ("Match", "NoMatch", "Skipped", "MatchWithWarning", "Mismatch", "None"):
        if status == getattr(kdb.NetlistCrossReference, name, object()):
            return name
    return str(status)


# EXTRACTED DEVICES


def statements(text):
    """The netlist's lines with their + continuations joined on."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def check_complete(path, text):
    """Refuses a netlist cut short or a MOS line without its own W and L.

    KLayout's reader takes a file that ends inside a subcircuit, and gives a
    MOS line without W or L its default size, so neither would be noticed.
    """
    opened = closed = 0
    for statement in statements(text):
        fields = statement.split()
        head = fields[0].lower()
        if head == ".subckt":
            opened += 1
        elif head == ".ends":
            closed += 1
        elif head.startswith("m"):
            given = {field.split("=", 1)[0].upper() for field in fields if "=" in field}
            for name in ("W", "L"):
                if name not in given:
                    raise CheckError(f"{path}: device {fields[0]} gives no {name}")
    if opened != closed:
        raise CheckError(f"{path}: {opened} .SUBCKT against {closed} .ENDS, so the netlist is cut short")


def extracted_mos(path):
    """Every MOS in an extracted netlist as (model, w_nm, l_nm), one entry a device."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no extracted netlist")
    check_complete(path, path.read_text(errors="replace"))
    netlist = kdb.Netlist()
    try:
        netlist.read(str(path), kdb.NetlistSpiceReader())
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable netlist ({error})") from None
    devices = []
    for circuit in netlist.each_circuit():
        for device in circuit.each_device():
            model = device.device_class().name.lower()
            if model not in MOS_MODELS:
                raise CheckError(f"{path}: device {device.expanded_name()} of class {model} is no MOS of the kit")
            width = round(device.parameter("W") * 1000)
            length = round(device.parameter("L") * 1000)
            devices.append((model, width, length))
    return devices
