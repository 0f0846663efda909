# ---------------------------------------------------------------------------
# runlog.py  figures of one bench from its signoff sim folder
# ---------------------------------------------------------------------------

import re
from pathlib import Path

# ngspice echo lines, the post script and a command bench print name = value
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
LOGS   = ("run.log", "post.log", "command.log")


class RunLogError(Exception):
    pass


def bench_folder(out, bench):
    """The one corner folder of bench that a signoff sim run wrote under out."""
    folders = sorted(path for path in (Path(out) / "spec" / bench).glob("*") if path.is_dir())
    if len(folders) != 1:
        raise RunLogError(f"expected one run of {bench} under {out}, found {len(folders)}")
    return folders[0]


def figures(folder):
    """Every figure printed in the bench's logs, the last of each name."""
    folder = Path(folder)
    logs = [folder / name for name in LOGS if (folder / name).exists()]
    if not logs:
        raise RunLogError(f"no bench log in {folder}")
    values = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                values[match.group(1)] = match.group(2)
    if not values:
        raise RunLogError(f"the logs in {folder} print no figures")
    return values
