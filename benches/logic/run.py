"""Logic bench: the control logic around the real-number model in Icarus, one run a case."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from vmps.cases import CASES_DIR, cases  # noqa: E402

SOURCES = ["model/vmps_model.sv", "rtl/vmps_codes.sv", "rtl/vmps_cal.sv", "rtl/vmps_ctrl.sv",
           "benches/logic/tb_logic.sv"]
CODES = "codes/vmps_codes.csv"
SEED = 11


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    return int(found[-1]) if len(found) == 1 else None


def run_case(program, case, params_dir):
    params = Path(params_dir) / f"{case.name}.txt"
    command = ["vvp", "-n", str(program), f"+params={params}", f"+seed={SEED}",
               f"+case={case.name}", f"+codes={ROOT / CODES}",
               f"+rs1_null={case.phase_null()}", f"+rc_null={case.rc_null}", f"+coarse={case.coarse_code()}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(CASES_DIR), help="folder of the case files")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)

    work = Path(args.work) if args.work else Path(tempfile.mkdtemp(prefix="logic_"))
    work.mkdir(parents=True, exist_ok=True)
    program = work / "logic.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + SOURCES,
                              cwd=ROOT, capture_output=True, text=True)
    if compiled.returncode != 0:
        print(compiled.stdout + compiled.stderr)
        print("compile failed")
        return 1

    failures = 0
    unknowns = []
    broken = []
    for case in cases():
        status, text = run_case(program, case, args.params)
        (work / f"{case.name}.log").write_text(text)
        for line in text.splitlines():
            if line.startswith("failure ") or line.startswith("case "):
                print(line)
        case_failures = figure(text, "failures")
        case_unknowns = figure(text, "reset_unknowns")
        if status != 0 or case_failures is None or case_unknowns is None:
            broken.append(case.name)
            print(f"case {case.name}: run failed (exit {status}), see {work / (case.name + '.log')}")
            print("\n".join(text.splitlines()[-5:]))
            continue
        failures += case_failures
        unknowns.append(case_unknowns)

    # A case whose run broke has no figures: the bench then prints none and fails.
    if broken:
        print(f"cases without figures: {', '.join(broken)}")
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknowns = {max(unknowns)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
