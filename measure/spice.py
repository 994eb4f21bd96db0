import os
import re
import subprocess
from pathlib import Path

from measure.bus import MeasureError

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
ERROR = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|unable to open input file|too (few|many) parameters for subcircuit",
    re.I,
)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; this bench runs under signoff")
    return value


def subcircuits(text):
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def _lines(path, seen):
    if path in seen:
        return
    seen.add(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), text)
    for line in text.replace("\n+", " ").split("\n"):
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            yield line
            continue
        name = os.path.expandvars(match[1])
        beside = path.parent / name
        yield from _lines((beside if beside.exists() else ROOT / name).resolve(), seen)


def extracted(text):
    return {match.lower() for match in re.findall(r"(?im)^\*\s*(\S+), extracted\b", text)}


def flat_nodes(body, cells):
    """An inner node xdut.x1.n of a schematic is xdut.x1_n once its cell is extracted."""
    for cell in cells:
        for instance in re.findall(rf"(?im)^(x\S*)[ \t].*[ \t]{re.escape(cell)}(?!\S)", body):
            body = re.sub(
                rf"(?i)(?<![\w.])({re.escape(instance)}\.)((?:x[\w\[\]]*\.)+)",
                lambda match: match[1] + match[2].replace(".", "_"),
                body,
            )
    return body


def deck_body(path, defined=(), flat=()):
    """A deck's lines with the project's includes read in, less its title, .end and every
    subcircuit that the netlist given by signoff already defines."""
    lines = list(_lines((ROOT / path).resolve(), set()))[1:]
    skip = {name.lower() for name in defined}
    kept, inside = [], []
    for line in lines:
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt" and len(words) > 1:
            inside.append(words[1].lower())
        if not any(name in skip for name in inside) and first != ".end":
            kept.append(line)
        if first == ".ends" and inside:
            inside.pop()
    return flat_nodes("\n".join(kept), flat)


def substitute(body, parameters):
    """Give the deck's own .param values from a block run of this corner."""
    for name, value in parameters.items():
        body, count = re.subn(rf"(?im)^(\.param\b.*?\b{name}\s*=\s*)\S+", rf"\g<1>{value:.6g}", body)
        if not count:
            raise MeasureError(f"the deck has no .param {name}")
    return body


def run(name, body, folder, header=None, vdd=None):
    """Run a deck body on the corner's header and netlist in folder/NAME.sp; return its figures."""
    folder = Path(folder)
    header_text = Path(header or environment("SIGNOFF_HEADER")).read_text()
    if vdd is not None:
        header_text, count = re.subn(r"(?m)^\.param vdd=\S+", f".param vdd={vdd:.6g}", header_text)
        if count != 1:
            raise MeasureError("the header sets no .param vdd")
    netlist = environment("SIGNOFF_NETLIST")
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(
        f"* {name}\n{header_text}\n.include \"{netlist}\"\n"
        f".include \"{Path(environment('PDK_ROOT')) / STDCELLS}\"\n{body}\n.end\n"
    )
    done = subprocess.run(
        ["ngspice", "-b", str(deck)], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True
    )
    log.write_text(done.stdout)
    failed = [line.strip() for line in done.stdout.split("\n") if ERROR.search(line)]
    if done.returncode != 0 or failed:
        reason = failed[0] if failed else f"exit code {done.returncode}"
        raise MeasureError(f"{deck.name} failed: {reason}; see {log}")
    return values(done.stdout)


def values(text):
    found = {}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                pass
    return found


def need(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{deck} printed no {', '.join(missing)}")
    return [figures[name] for name in names]
