import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "sar_start_keeps_done.patch"


def figures(root, work):
    result = subprocess.run([sys.executable, str(root / "benches" / "sar.py")], cwd=root,
                            env={**os.environ, "SIGNOFF_DIR": str(work)},
                            capture_output=True, text=True, check=True)
    return {name: int(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


def test_product_rtl(tmp_path):
    assert figures(ROOT, tmp_path)["failures"] == 0


def test_planted_fault(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    shutil.copytree(ROOT / "tests" / "sar", copy / "tests" / "sar")
    (copy / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "sar.py", copy / "benches")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, check=True, capture_output=True)

    assert figures(copy, tmp_path / "run")["failures"] > 0
