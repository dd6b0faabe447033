import math
import re
import sys

from .icarus import ROOT, simulate
from .waves import MeasureError, cpu_time, post, run_folder

CORNER = "tt"
CASE = re.compile(r"^case (.+) offset=(\S+) trial=([01]{6}) ideal=([01]{6}) code=([01]{6})$")
FAIL = re.compile(r"^fail (.+?): (.+)$")
END = re.compile(r"^end cases=(\d+) failures=(\d+) neighbours=(\d+)$")


def bench_result(lines):
    """Searches checked, the failed checks and the noisy searches that ended on an accepted neighbouring
    code, from the output of the trim bench; a line out of place or a count that disagrees fails."""
    cases, failed, end = 0, [], None
    for number, line in enumerate(lines, 1):
        if end is not None:
            raise MeasureError(f"line {number} follows the end of the bench: '{line}'")
        if CASE.match(line):
            try:
                offset = float(CASE.match(line).group(2))
            except ValueError:
                offset = math.nan
            if not math.isfinite(offset):
                raise MeasureError(f"line {number}: no offset in '{line}'")
            cases += 1
        elif FAIL.match(line):
            failed.append(line[len("fail "):])
        elif END.match(line):
            end = [int(count) for count in END.match(line).groups()]
        else:
            raise MeasureError(f"line {number} is not a result of the bench: '{line}'")
    if end is None:
        raise MeasureError("the trim bench ended early")
    if end[0] != cases or end[1] != len(failed):
        raise MeasureError(f"the bench counts {end[0]} cases and {end[1]} failures, its lines {cases} and {len(failed)}")
    return {"cases": cases, "failed": failed, "neighbours": end[2]}


def main():
    def measure():
        start = cpu_time()
        folder = run_folder()
        corners = ROOT / "model" / "corners"
        if not (corners / f"{CORNER}.svh").is_file():
            raise MeasureError(f"the model has no parameter set {corners / CORNER}.svh")
        sources = [ROOT / "benches" / "logic" / "trim_tb.sv", ROOT / "model" / "hs_model.sv", ROOT / "rtl" / "hs_trim.sv"]
        result = bench_result(simulate(folder, "logic", "trim_tb", sources, include=[corners]))
        for what in result["failed"]:
            print(f"failed check: {what}")
        return {"failures": len(result["failed"]), "cases": result["cases"], "neighbour_codes": result["neighbours"],
                "cpu_s": round(cpu_time() - start, 1)}

    return post(measure)


if __name__ == "__main__":
    sys.exit(main())
