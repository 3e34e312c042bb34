import re
import subprocess
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parents[1]
PLACES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")
INCLUDE = re.compile(r"^\.include\s+(\$ROOT/)?([^\s$/][^\s]*)\s*$", re.IGNORECASE | re.MULTILINE)
PROBE = re.compile(r"\b(x0)\.((?:x\w+\.)+)(\w+)\b")


def inline(text: str, folder: Path, error, depth: int = 0) -> str:
    """text with each .include of a file under $ROOT, or of a path relative
    to folder, replaced by that file's own text, inlined in turn."""
    if depth > 8:
        raise error("the includes nest more than 8 deep")

    def expand(match):
        path = (ROOT if match.group(1) else folder) / match.group(2)
        try:
            inner = path.read_text()
        except (OSError, UnicodeDecodeError) as reason:
            raise error(f"{match.group(2)}: cannot be read ({reason})") from None
        return inline(inner, path.parent, error, depth + 1).rstrip("\n")

    return INCLUDE.sub(expand, text)


def flatten(text: str, netlist: str) -> str:
    """text with names below x0 (x0.xota.n1p) as the flat extracted netlist
    has them (x0.xota_n1p), when netlist holds one subcircuit; a schematic of
    several keeps them."""
    cells = re.findall(r"^\s*\.subckt\s", netlist, re.IGNORECASE | re.MULTILINE)
    if len(cells) > 1:
        return text
    return PROBE.sub(lambda match: f"{match.group(1)}.{match.group(2).replace('.', '_')}{match.group(3)}", text)


def write(template: str, environment, error, values=None) -> str:
    """A deck from a template under benches/pga: its $ROOT includes inlined,
    the corner's header and netlist in place of $SIGNOFF_HEADER and
    $SIGNOFF_NETLIST, each $NAME of values replaced, and names below x0 made
    to fit the netlist."""
    for name in PLACES:
        if not environment.get(name):
            raise error(f"{name} is not set")
    try:
        text = inline((BENCHES / template).read_text(), BENCHES, error)
    except (OSError, UnicodeDecodeError) as reason:
        raise error(f"{template}: cannot be read ({reason})") from None
    places = {"ROOT": str(ROOT), **{name: environment[name] for name in PLACES}, **(values or {})}
    for name, value in places.items():
        text = text.replace(f"${name}", str(value))
    left = re.findall(r"\$[A-Z][A-Z0-9_]*\b", text)
    if left:
        raise error(f"{template}: {left[0]} is given no value")
    if not PROBE.search(text):
        return text
    try:
        netlist = Path(environment["SIGNOFF_NETLIST"]).read_text()
    except (OSError, UnicodeDecodeError) as reason:
        raise error(f"the netlist cannot be read ({reason})") from None
    return flatten(text, netlist)


def run(decks: dict, folder: Path, error) -> None:
    """Runs each deck (a name and its text) in ngspice in a folder of its own
    under folder, all at once, and waits for every run. A run that exits
    non-zero or prints an error fails, naming its log."""
    started = []
    for name, text in decks.items():
        place = folder / name
        place.mkdir(parents=True, exist_ok=True)
        (place / "run.sp").write_text(text)
        log = (place / "run.log").open("w")
        try:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT, text=True)
        except OSError as reason:
            log.close()
            for _, _, other, handle in started:
                other.kill()
                other.wait()
                handle.close()
            raise error(f"ngspice cannot be started ({reason})") from None
        started.append((name, place, process, log))
    failures = []
    for name, place, process, log in started:
        code = process.wait()
        log.close()
        output = (place / "run.log").read_text(errors="replace")
        errors = [line.strip() for line in output.splitlines() if line.strip().lower().startswith("error")]
        if code or errors:
            reason = errors[0] if errors else f"exit code {code}"
            failures.append(f"{name}: {reason}; see {place / 'run.log'}")
    if failures:
        raise error("; ".join(failures))
