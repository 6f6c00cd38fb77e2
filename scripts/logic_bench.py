#!/usr/bin/env python3
"""Logic bench: pll_top's testbench under Icarus, printing the output bits that are unknown once reset is asserted."""

import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def main(folder):
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))] + [str(ROOT / "tb" / "tb_pll_top.sv")]
    image = folder / "tb_pll_top.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tb_pll_top", "-o", str(image), *sources], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (folder / "tb_pll_top.log").write_text(done.stdout + done.stderr)
    found = re.findall(r"^reset_unknowns = (\d+)$", done.stdout, re.M)
    if done.returncode or len(found) != 1:
        print(done.stdout + done.stderr)
        raise SystemExit(f"tb_pll_top: exit {done.returncode}, {len(found)} result lines")
    print(f"reset_unknowns = {found[0]}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    import os
    main(Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    sys.exit(0)
