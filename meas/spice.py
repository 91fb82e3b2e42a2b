# ============================================================================
# spice.py   Run ngspice decks from the command benches
# ============================================================================
import os
import re
import resource
import subprocess
import sys

from .waveform import MeasureError

OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def environment():
    """Corner settings that signoff hands to a command bench."""
    try:
        return {
            "dir": os.environ["SIGNOFF_DIR"],
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "range": int(float(os.environ["SIGNOFF_RANGE"])),
        }
    except KeyError as error:
        raise MeasureError(f"signoff did not set {error}") from error


INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I | re.M)


def project_text(path, root=None):
    """A project SPICE file with $ROOT resolved and its project includes read in,
    as signoff does for a deck; includes of the kit stay as they are."""
    root = root or os.getcwd()
    try:
        with open(os.path.join(root, path)) as handle:
            text = handle.read().replace("$ROOT", root)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    def expand(match):
        name = match.group(1)
        if "$" in name or os.path.isabs(name):
            return match.group(0)
        return project_text(name, root)
    return INCLUDE.sub(expand, text)


def write_spiceinit(folder):
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{os.getcwd()}' )")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(folder, name, text, timeout=1800):
    """Run one deck in folder; return the figures it printed."""
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    if not os.path.exists(os.path.join(folder, ".spiceinit")):
        write_spiceinit(folder)
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise MeasureError(f"{name}: ngspice ran past {timeout} s") from error
    log = done.stdout + done.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if done.returncode != 0 or re.search(r"^\s*error|fatal|aborted|timestep too small", log,
                                         re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"{name}: ngspice failed, see {name}.log")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def refuse_unknowns(path, marker="unknown output"):
    """Fail when a simulator log holds a line with marker, or cannot be read."""
    try:
        with open(path) as handle:
            hits = [line.strip() for line in handle if marker in line]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if hits:
        raise MeasureError(f"{path}: {len(hits)} lines report an unknown, first: {hits[0]}")


CPU_SECONDS = re.compile(r"^cpu_seconds = ([^\s]+)\s*$", re.M)


def cpu_seconds(path):
    """User and system seconds that benches/cpu_seconds.sh wrote to an ngspice log."""
    try:
        with open(path) as handle:
            found = CPU_SECONDS.findall(handle.read())
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} cpu_seconds lines, one expected")
    try:
        return float(found[0])
    except ValueError as error:
        raise MeasureError(f"{path}: cpu_seconds '{found[0]}' is not a number") from error


def children_cpu_seconds():
    """User and system seconds of every ngspice run that this process has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bench_main(name, main):
    """Run a command bench's main and print the CPU time of its ngspice runs.

    A measurement error ends the bench with exit code 1, after the CPU time
    spent so far as a comment, so the error stays the log's last line, which
    signoff quotes.
    """
    try:
        main()
    except MeasureError as error:
        print(f"# cpu_minutes of the runs so far = {children_cpu_seconds() / 60:.3f}", file=sys.stderr)
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"cpu_minutes = {children_cpu_seconds() / 60:.3f}")
