# helpers shared by the plot scripts
import io
import re
import sys
from pathlib import Path

import matplotlib
from PIL import Image

matplotlib.use("Agg")

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

FIGURE = re.compile(r"([a-z][a-z0-9_]*) = (-?\d+(?:\.\d+)?(?:e[-+]?\d+)?)")


class PlotError(Exception):
    pass


def point_folders(run, bench):
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise PlotError(f"{folder}: no {bench} runs")
    return sorted(path for path in folder.iterdir() if path.is_dir())


def read_figures(folder):
    path = Path(folder) / "post.log"
    if not path.is_file():
        raise PlotError(f"{path}: file missing")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = FIGURE.fullmatch(line.strip())
        if not match:
            raise PlotError(f"{path}:{number}: unparsed line '{line.strip()}'")
        figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise PlotError(f"{path}: no figures, the measurement failed")
    return figures


def save(figure, path):
    # a 64-colour palette keeps the plots under 100 kB
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def run_main(main):
    try:
        main()
    except PlotError as error:
        print(f"{Path(sys.argv[0]).name}: {error}", file=sys.stderr)
        sys.exit(1)
