import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def post_script(path):
    # the script's main() runs only as __main__, so loading it just reads its constants; it
    # imports its readers from its own folder, as it does when signoff runs it
    if str(path.parent) not in sys.path:
        sys.path.insert(0, str(path.parent))
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_post(script, folder, cwd=None):
    """Exit code, figures and messages of a post script run as signoff runs it, from the project's root unless cwd is given."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    process = subprocess.run(
        [shutil.which("python3"), str(script.relative_to(ROOT) if cwd is None else script)],
        cwd=ROOT if cwd is None else cwd,
        env=environment,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
    )
    figures = {}
    for line in process.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures.setdefault(name, []).append(float(value))
    return process.returncode, figures, process.stderr


def write_point(path, names, values):
    """An operating point as wrdata writes it, under a scale column."""
    lines = [" vdd " + " ".join(names), " 1.2000000000e+00 " + " ".join(f"{value: .10e}" for value in values)]
    path.write_text("\n".join(lines) + "\n")


def write_rows(path, header, rows):
    lines = [" " + " ".join(header)] + [" " + " ".join(f"{value: .10e}" for value in row) + " " for row in rows]
    path.write_text("\n".join(lines) + "\n")
