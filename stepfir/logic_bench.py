# ----------------------------------------------------------------------
# logic_bench.py   tap-sign register bench around the model
# ----------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

from stepfir import model_run
from stepfir.measure import MeasureError

ROOT = model_run.ROOT
SOURCES = [ROOT / "rtl/stepfir_ctrl.sv", ROOT / "model/stepfir_model.sv", ROOT / "benches/logic.sv"]
# the model fitted to the extracted blocks at typical, see its first line
FIT = ROOT / "tests/cases/model_fit_tt.txt"


def main():
    where = os.environ.get("SIGNOFF_DIR")
    if not where:
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = Path(where)
    binary = model_run.build(folder / "logic", SOURCES, "logic_tb")
    log = folder / "logic.log"
    with open(log, "w") as handle:
        code = subprocess.run([str(binary), f"+model_fit={FIT}"], stdout=handle,
                              stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    found = re.findall(r"^failures = (\d+)$", text, re.MULTILINE)
    if code != 0 or len(found) != 1:
        tail = "\n".join(text.splitlines()[-8:])
        raise MeasureError(f"logic bench did not finish (exit {code}):\n{tail}")
    for line in text.splitlines():
        if line.startswith(("set ", "FAIL ")):
            print(f"# {line}")
    print(f"failures = {found[0]}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
