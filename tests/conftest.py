import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


# NGSPICE RUNS OF THE BENCHES
def run_ngspice(deck_text, head, folder, extra_control="", tail="", notes=False):
    """The deck as signoff runs it, with `head` after its title line, `extra_control`
    at the end of its .control block and `tail` before .end. Returns the stdout, and
    with notes=True its stderr after it, where ngspice writes its notes."""
    title, rest = deck_text.split("\n", 1)
    rest = rest.replace(".endc", extra_control + ".endc", 1)
    if tail:
        rest = re.sub(r"^\.end\s*$", tail + ".end", rest, flags=re.M)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    deck = folder / "deck.sp"
    deck.write_text(f"{title}\n{head}{rest}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"^\s*error", log, re.M | re.I):
        raise RuntimeError(f"ngspice failed on {deck}:\n{log[-2000:]}")
    return done.stdout + done.stderr if notes else done.stdout


def printed(stdout, pattern, marker, count):
    """The match of every line that holds `marker`, each parsed whole; fewer or more than count fails."""
    found = []
    for line in stdout.splitlines():
        if marker in line:
            parsed = pattern.fullmatch(line.strip())
            if not parsed:
                raise RuntimeError(f"unparsed figure line: {line!r}")
            found.append(parsed)
    if len(found) != count:
        raise RuntimeError(f"ngspice printed {len(found)} figures, not {count}")
    return found


FIGURE_NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def bench_lines(stdout, names):
    """Each named figure of a bench, printed exactly once as `name = number`."""
    out = {}
    for name in names:
        line = re.compile(rf"^{name} = ({FIGURE_NUMBER})$")
        out[name] = float(printed(stdout, line, f"{name} =", 1)[0][1])
    return out


# PLANTED FAULTS
def patched_cell(folder, patch):
    """cells/bridge_pga.py copied into folder with a fault's patch applied, loaded as a module."""
    (folder / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "bridge_pga.py", folder / "cells" / "bridge_pga.py")
    done = subprocess.run(["patch", "-p1", "--batch", "-d", str(folder), "-i", str(patch)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"the fault does not apply:\n{done.stdout}{done.stderr}")
    spec = importlib.util.spec_from_file_location(f"bridge_pga_{Path(patch).stem}", folder / "cells" / "bridge_pga.py")
    cell = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(cell)
    return cell
