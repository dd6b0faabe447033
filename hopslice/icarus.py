import shutil
import subprocess
from pathlib import Path

from .waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def simulate(folder, name, top, sources, include=(), plusargs=()):
    """Output lines of one Icarus run; a missing tool, a compile error or a failed run fails."""
    folder = Path(folder)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on the PATH")
    missing = [str(source) for source in sources if not Path(source).is_file()]
    if missing:
        raise MeasureError(f"missing source {', '.join(missing)}")

    image = folder / f"{name}.vvp"
    compile_line = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    compile_line += [f"-I{directory}" for directory in include] + [str(source) for source in sources]
    with open(folder / f"{name}.compile.log", "w") as log:
        compiled = subprocess.run(compile_line, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if compiled.returncode:
        raise MeasureError(f"iverilog failed on {top} (exit {compiled.returncode}); see {folder / name}.compile.log")

    ran = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode:
        raise MeasureError(f"vvp failed on {top} (exit {ran.returncode}); see {folder / name}.log")
    if ran.stderr.strip():
        raise MeasureError(f"vvp wrote to stderr on {top}: {ran.stderr.strip().splitlines()[0]}")
    return ran.stdout.splitlines()
