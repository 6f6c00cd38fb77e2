"""The model package stands on its own: nothing under model/ reaches into scripts/."""

import ast
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = ROOT / "scripts"
# A script is imported by its bare name once scripts/ is on the path, so every one of those names counts.
SCRIPT_MODULES = {"scripts"} | {path.stem for path in SCRIPTS.glob("*.py")}


def model_files():
    files = sorted((ROOT / "model").rglob("*.py"))
    assert files
    return files


def test_model_imports_nothing_from_scripts():
    found = []
    for path in model_files():
        tree = ast.parse(path.read_text(), filename=str(path))
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                names = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
                names = [node.module]
            else:
                continue
            found += [f"{path.relative_to(ROOT)}:{node.lineno} {name}" for name in names
                      if name.split(".")[0] in SCRIPT_MODULES]
    assert not found, "model/ imports from scripts/: " + ", ".join(found)


def test_model_never_edits_sys_path():
    found = []
    for path in model_files():
        for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
            if (isinstance(node, ast.Attribute) and node.attr == "path" and isinstance(node.value, ast.Name)
                    and node.value.id == "sys"):
                found.append(f"{path.relative_to(ROOT)}:{node.lineno}")
    assert not found, "model/ touches sys.path: " + ", ".join(found)


def test_model_imports_without_scripts_on_the_path(tmp_path):
    """model.fits, model.tencycle and model.ngspice load with the repository root alone on the path."""
    check = f"""
import sys
from pathlib import Path

scripts = Path({str(SCRIPTS)!r}).resolve()


def on_path():
    return [entry for entry in sys.path if Path(entry or ".").resolve() == scripts]


assert not on_path(), sys.path
import model.dco_tune, model.fits, model.ngspice, model.tencycle  # noqa: E401,F401
assert not on_path(), "importing the model put scripts/ on sys.path"
loaded = [name for name, module in list(sys.modules.items())
          if getattr(module, "__file__", None) and Path(module.__file__).resolve().is_relative_to(scripts)]
assert not loaded, f"modules loaded from scripts/: {{loaded}}"
print("ok")
"""
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-c", check], cwd=tmp_path, env=environment, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0 and done.stdout.strip() == "ok", done.stdout + done.stderr


def test_benchlib_names_are_the_model_packages():
    """The scripts take the runner from benchlib, and it must be the model's own, RunError above all."""
    sys.path.insert(0, str(SCRIPTS))
    try:
        import benchlib
        import dco_tune
    finally:
        sys.path.remove(str(SCRIPTS))
    from model import dco_tune as model_tune
    from model import ngspice

    for name in ("RunError", "Corner", "run_ngspice", "deck_head", "read_waves", "crossings"):
        assert getattr(benchlib, name) is getattr(ngspice, name)
    for name in ("REF_PERIOD", "F_TARGET", "CODE_BITS", "PEDESTAL_TIME", "STDCELLS", "CHANNEL_INT", "CHANNEL_FRAC"):
        assert getattr(benchlib, name) == getattr(ngspice, name)
    assert benchlib.fit_dco_from_transistors is model_tune.fit_dco_from_transistors
    assert benchlib.DcoFit is model_tune.DcoFit
    for name in ("simulate", "frequencies", "measure_frequency", "read_waveform"):
        assert getattr(dco_tune, name) is getattr(model_tune, name)
