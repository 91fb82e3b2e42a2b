# ============================================================================
# logic.py   tune_ctrl testbenches in Icarus, RTL and gate netlist
# ============================================================================
import os
import re
import subprocess
import sys

BENCH = "benches/logic"
KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
SUMMARIES = {
    "tb_logic": re.compile(r"^tb_logic: checks = (\d+) failures = (\d+)$", re.M),
    "tb_reset": re.compile(r"^tb_reset: mclk = (\w+) samples = (\d+) unknown_outputs = (\d+)$", re.M),
}
MCLK_MODES = ("running", "low", "high")
SHOWN_FAILS = 20
ERROR = re.compile(r"\berror\b", re.I)


def kit_copy(run):
    """Kit cells without the ifnone path delays, which Icarus cannot compile."""
    path = os.path.join(run, "sg13g2_stdcell.v")
    with open(os.path.join(KIT, "sg13g2_stdcell.v")) as source, open(path, "w") as copy:
        copy.writelines(line for line in source if "ifnone" not in line)
    return [path, os.path.join(KIT, "sg13g2_udp.v")]


def compile_bench(run, top, design, sources):
    binary = os.path.join(run, f"{top}_{design}.vvp")
    log = os.path.join(run, f"{top}_{design}_compile.log")
    command = ["iverilog", "-g2012", "-I", BENCH, "-s", top, "-o", binary, *sources]
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode:
        sys.exit(f"logic: iverilog {top} on the {design} exited with {result.returncode}, see {log}")
    return binary


def execute(run, binary, top, name, plusargs=()):
    """Run one compiled bench; return its summary fields and its count of FAIL lines."""
    log = os.path.join(run, f"{name}.log")
    result = subprocess.run(["vvp", "-n", binary, *plusargs], capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode:
        sys.exit(f"logic: vvp {name} exited with {result.returncode}, see {log}")
    # vvp reports some run-time faults and still exits with 0
    if any(ERROR.search(line) for line in (result.stdout + result.stderr).splitlines()
           if not line.startswith("FAIL")):
        sys.exit(f"logic: vvp {name} reported an error, see {log}")

    fails = [line for line in result.stdout.splitlines() if line.startswith("FAIL")]
    for line in fails[:SHOWN_FAILS]:
        print(f"{name}: {line}", file=sys.stderr)
    if len(fails) > SHOWN_FAILS:
        print(f"{name}: {len(fails) - SHOWN_FAILS} more FAIL lines in {log}", file=sys.stderr)
    found = SUMMARIES[top].findall(result.stdout)
    if len(found) != 1:
        sys.exit(f"logic: no single summary line from {name}, see {log}")
    return found[0], len(fails)


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    os.makedirs(run, exist_ok=True)
    designs = {
        "rtl":   ["rtl/tune_ctrl.sv"],
        "gates": ["ip/tune_ctrl.v", *kit_copy(run)],
    }

    failures = unknown_outputs = 0
    for design, sources in designs.items():
        binary = compile_bench(run, "tb_logic", design,
                               [f"{BENCH}/tb_logic.sv", f"{BENCH}/master_loop.sv", *sources])
        (checks, figure), fail_lines = execute(run, binary, "tb_logic", f"tb_logic_{design}")
        if int(checks) == 0:
            sys.exit(f"logic: tb_logic on the {design} checked nothing")
        if int(figure) != fail_lines:
            sys.exit(f"logic: tb_logic on the {design} counts {figure} failures "
                     f"but printed {fail_lines} FAIL lines")
        print(f"{design}: tb_logic checks = {checks} failures = {figure}", file=sys.stderr)
        failures += int(figure)

        binary = compile_bench(run, "tb_reset", design, [f"{BENCH}/tb_reset.sv", *sources])
        for mode in MCLK_MODES:
            (shown, samples, figure), _ = execute(run, binary, "tb_reset",
                                                  f"tb_reset_{design}_{mode}", [f"+mclk={mode}"])
            if shown != mode or int(samples) == 0:
                sys.exit(f"logic: tb_reset on the {design} with mclk {mode} sampled nothing")
            print(f"{design}: tb_reset mclk {mode} samples = {samples} unknown_outputs = {figure}",
                  file=sys.stderr)
            unknown_outputs += int(figure)

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    try:
        main()
    except OSError as error:
        sys.exit(f"logic: {error}")
