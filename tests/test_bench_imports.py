"""Bench scripts import their packages under signoff's PYTHONPATH"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = sorted(path.stem for path in (ROOT / "benches").glob("*.py") if path.stem != "__init__")


def test_every_signoff_bench_is_listed():
    print(f"bench imports: {len(SCRIPTS)} bench modules")
    for script in ("range", "model", "ripple", "trim", "drift", "lane", "sampler_setup_hold",
                   "trim_step_burst", "model_blocks", "osc_supply", "frontend_eye", "demux_capture",
                   "input_copy"):
        assert script in SCRIPTS


@pytest.mark.parametrize("script", SCRIPTS)
def test_imports_with_root_on_pythonpath(script, tmp_path):
    # signoff's fault copies put the root on PYTHONPATH, behind the script's own folder
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = f"{ROOT / 'src'}:{ROOT}"
    code = (f"import runpy, sys; sys.argv = ['benches/{script}.py']; "
            f"sys.path.insert(0, 'benches'); "
            f"runpy.run_path('benches/{script}.py', run_name='not_main')")
    done = subprocess.run([sys.executable, "-c", code], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr[-2000:]
