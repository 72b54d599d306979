import argparse
import math
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from etchloop import build, template
from etchloop.cells import cell_modules

CELLS = ["etchloop_hv__dand2_1", "etchloop_hv__dxor2_1"]
TREE = [0.75, 0.85]
LOAD = [0.42, 0.5, 0.6]
CORNERS = ["tt", "ss"]
LIMIT = 1.5
DELAYS = ["x_rise_free", "x_fall_free", "xn_rise_free", "xn_fall_free"]
PREFIX = {"etchloop_hv__dand2_1": "and", "etchloop_hv__dxor2_1": "xor"}
FIGURES = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<point>( [\w.-]+=[\w.+-]+)*): (?P<pairs>.*)$")


class StudyError(Exception):
    pass


def parse(text, bench, corner, point=""):
    """The figures that `signoff sim` printed for one bench, corner and sweep point ("cload=10f")."""
    for line in text.splitlines():
        match = FIGURES.match(line)
        if match and (match["bench"], match["corner"], match["point"].strip()) == (bench, corner, point):
            figures = {}
            for pair in match["pairs"].split(", "):
                name, sign, value = pair.partition("=")
                try:
                    figures[name] = float(value)
                except ValueError:
                    raise StudyError(f"{bench} at {corner}: {pair!r} is not a figure") from None
                if not sign or not math.isfinite(figures[name]):
                    raise StudyError(f"{bench} at {corner}: {pair!r} is not a figure")
            return figures
    raise StudyError(f"signoff printed no figures of {bench} at {corner} {point}".rstrip())


def sizes_of(base, tree, load):
    table = tomllib.loads(base)
    lines = []
    for cell in CELLS:
        table[cell]["tree"] = {"w": tree, "l": table[cell]["tree"]["l"]}
        table[cell]["load"] = {"w": load, "l": table[cell]["load"]["l"]}
    for cell, sizes in table.items():
        lines.append(f"[{cell}]")
        for key, size in sizes.items():
            lines.append(f"{key} = {{{', '.join(f'{k} = {v}' for k, v in size.items())}}}")
        lines.append("")
    return "\n".join(lines)


def run(command, folder, rows_may_fail=False):
    # `signoff sim` exits non-zero while any row of the bench is unmet or not
    # measured (the release 2 ratio rows), so there the figures alone count
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 and not (rows_may_fail and done.returncode == 1):
        raise StudyError(f"{' '.join(command)} failed in {folder}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def candidate(root, folder, tree, load):
    """Draw, extract and simulate one candidate in a project root of its own."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "build").mkdir(parents=True)
    shutil.copytree(root / "signoff", folder / "signoff")
    shutil.copytree(root / "benches", folder / "benches")
    shutil.copytree(root / "cells", folder / "cells")
    (folder / "build" / "venv").symlink_to((root / "build" / "venv").resolve())
    (folder / "cells" / "sizes.toml").write_text(sizes_of((root / "cells" / "sizes.toml").read_text(), tree, load))
    build.build(folder, CELLS)
    for cell in CELLS:
        shutil.copy(folder / "build" / "views" / f"{cell}.spice", folder / "cells" / f"{cell}.spice")
    run(["signoff", "extract", "signoff/etchloop.toml", *CELLS], folder)
    result = {"tree": tree, "load": load}
    for corner in CORNERS:
        figures = parse(run(["signoff", "sim", "signoff/etchloop.toml", "outputs", "--corner", corner], folder), "outputs", corner)
        for cell in CELLS:
            prefix = PREFIX[cell]
            result[cell, corner, "delay"] = sum(figures[f"{prefix}_{name}"] for name in DELAYS) / len(DELAYS)
            result[cell, corner, "energy"] = figures[f"{cell}_energy_fj"]
    margins = run(["signoff", "sim", "signoff/etchloop.toml", "ratio", "--corner", "fs"], folder, rows_may_fail=True)
    for cell in CELLS:
        values = [float(value) for value in re.findall(rf"\b{cell}_margin=([^,\s]+)", margins)]
        if not values:
            raise StudyError(f"the ratio bench printed no margin of {cell}")
        result[cell, "margin"] = min(values)
    return result


def score(result, cell, width):
    delay = math.sqrt(result[cell, "tt", "delay"] * result[cell, "ss", "delay"])
    energy = math.sqrt(result[cell, "tt", "energy"] * result[cell, "ss", "energy"])
    return delay * 1e12 * energy * width * template.ROW


def best(results, cell, width):
    """The kept candidate with the least score; none is kept under the ratio limit."""
    kept = [result for result in results if result[cell, "margin"] >= LIMIT]
    if not kept:
        raise StudyError(f"no candidate of {cell} keeps a ratio margin of {LIMIT}")
    return min(kept, key=lambda result: score(result, cell, width))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m etchloop.study")
    parser.add_argument("--root", default=".")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    root = Path(args.root).resolve()
    grid = [(tree, load) for tree in TREE for load in LOAD]
    # processes, not threads: the klayout PCell library is not thread safe
    with ProcessPoolExecutor(args.workers) as pool:
        jobs = [pool.submit(candidate, root, root / "build" / "study" / f"tree{tree}_load{load}", tree, load) for tree, load in grid]
        results = [job.result() for job in jobs]
    modules = cell_modules()
    widths = {cell: modules[cell].SITES * template.SITE for cell in CELLS}
    for cell in CELLS:
        chosen = best(results, cell, widths[cell])
        print(f"{cell}, {widths[cell]:.2f} um wide")
        print("| tree W | load W | delay tt (ps) | delay ss (ps) | energy tt (fJ) | energy ss (fJ) | least margin | score |")
        print("|---|---|---|---|---|---|---|---|")
        for result in results:
            mark = " (chosen)" if result is chosen else ""
            print(f"| {result['tree']} | {result['load']} | {result[cell, 'tt', 'delay'] * 1e12:.0f} | {result[cell, 'ss', 'delay'] * 1e12:.0f} "
                  f"| {result[cell, 'tt', 'energy']:.0f} | {result[cell, 'ss', 'energy']:.0f} | {result[cell, 'margin']:.3f} | {score(result, cell, widths[cell]):.4g}{mark} |")
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
