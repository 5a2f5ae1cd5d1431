# =============================================================================
# faceff/spice.py  deck rendering, ngspice runs, cache
# =============================================================================
import hashlib
import json
import os
import queue
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from faceff.errors import RunError
from faceff.files import replace_text

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "decks"

# hsa compatibility is what the sky130 models are written for, and it must be
# set before the netlist is read, so it goes into .spiceinit and not the deck.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

TAG = "FACEFF"
FAILURES = (
    re.compile(r"^\s*error\b", re.I),
    re.compile(r"\bfailed!?\s*$", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"no such (vector|variable)", re.I),
    re.compile(r"\baborted\b", re.I),
    re.compile(r"singular matrix", re.I),
)
_FIELD = re.compile(r"\{\{(\w+)\}\}")


# -----------------------------------------------------------------------------
# Templates
# -----------------------------------------------------------------------------
def template(name):
    path = DECKS / name
    if not path.is_file():
        raise RunError(f"deck template {path.name} is missing")
    return path.read_text()


def render(text, fields):
    """Fill every {{name}} of a template; a missing or unused field raises."""
    used = set()

    def fill(match):
        key = match.group(1)
        if key not in fields:
            raise RunError(f"deck field {key} has no value")
        used.add(key)
        return str(fields[key])

    rendered = _FIELD.sub(fill, text)
    unused = set(fields) - used
    if unused:
        raise RunError(f"deck fields {sorted(unused)} are not in the template")
    return rendered


def number(value):
    """SPICE-friendly number with nine significant digits."""
    return f"{value:.9g}"


# -----------------------------------------------------------------------------
# Device models
# -----------------------------------------------------------------------------
@lru_cache(maxsize=None)
def model_section(model_file, section):
    """The .lib section's lines with every include made absolute.

    ngspice takes several seconds to read a .lib call into sky130.lib.spice,
    but well under one to read the same section's includes, so the section
    is expanded here.
    """
    path = Path(model_file)
    if not path.is_file():
        raise RunError(f"device model file {path} is missing")
    lines, inside = [], False
    for raw in path.read_text().splitlines():
        words = raw.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2 and words[1] == section:
            inside = True
            continue
        if keyword == ".endl" and inside:
            return "\n".join(lines)
        if not inside or raw.lstrip().startswith("*"):
            continue
        if keyword == ".include":
            target = words[1].strip("\"'")
            if not os.path.isabs(target):
                target = str(path.parent / target)
            lines.append(f'.include "{target}"')
        else:
            lines.append(raw.strip())
    raise RunError(f"section {section} not found in {path}")


@lru_cache(maxsize=None)
def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise RunError("ngspice is not on PATH") from error
    match = re.search(r"ngspice-(\S+)", result.stdout + result.stderr)
    if not match:
        raise RunError("ngspice -v printed no version")
    return match.group(1)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Deck:
    name: str
    text: str
    tags: tuple                  # expected point tags, in order
    values: tuple                # names each tag must carry
    inputs: tuple = ()           # files the deck includes, hashed by content
    model: tuple = ()            # (model file, section)

    def key(self):
        digest = hashlib.sha256()
        for part in (self.text, SPICEINIT, ngspice_version(), *self.model):
            digest.update(part.encode())
            digest.update(b"\0")
        for path in (*self.inputs, *(self.model[:1])):
            digest.update(Path(path).read_bytes())
            digest.update(b"\0")
        return digest.hexdigest()


def parse_output(deck, text, returncode):
    """Measures of every tag, or RunError on any sign of a failed run."""
    if returncode != 0:
        raise RunError(f"{deck.name}: ngspice exited with {returncode}")

    # failure lines
    for line in text.splitlines():
        if line.startswith(TAG):
            continue
        for pattern in FAILURES:
            if pattern.search(line):
                raise RunError(f"{deck.name}: ngspice said: {line.strip()}")

    # tagged points
    results = {}
    for line in text.splitlines():
        if not line.startswith(TAG + " "):
            continue
        words = line.split()
        if len(words) < 2:
            raise RunError(f"{deck.name}: tag line without a tag: {line.strip()!r}")
        tag, pairs = words[1], words[2:]
        values = {}
        for pair in pairs:
            name, _, value = pair.partition("=")
            try:
                values[name] = float(value)
            except ValueError:
                raise RunError(f"{deck.name}: point {tag} has no value for {name}: "
                               f"{line.strip()}") from None
        if tag in results:
            raise RunError(f"{deck.name}: point {tag} reported twice")
        results[tag] = values

    # every expected point, nothing else
    for tag in deck.tags:
        if tag not in results:
            raise RunError(f"{deck.name}: point {tag} printed no measures")
        missing = [name for name in deck.values if name not in results[tag]]
        if missing:
            raise RunError(f"{deck.name}: point {tag} lacks {', '.join(missing)}")
    extra = set(results) - set(deck.tags)
    if extra:
        raise RunError(f"{deck.name}: unexpected points {sorted(extra)}")
    return results


# -----------------------------------------------------------------------------
# Runner
# -----------------------------------------------------------------------------
@dataclass
class Runner:
    build: Path
    jobs: int = 1
    progress: bool = True
    counts: dict = field(default_factory=lambda: {"hits": 0, "runs": 0})

    def __post_init__(self):
        self.build = Path(self.build).resolve()
        self.cache = self.build / "cache"
        self.cache.mkdir(parents=True, exist_ok=True)
        self._folders = queue.Queue()
        for index in range(self.jobs):
            folder = self.build / "runs" / f"worker{index}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / ".spiceinit").write_text(SPICEINIT)
            self._folders.put(folder)
        self._lock = threading.Lock()

    def run(self, deck):
        key = deck.key()
        cached = self.cache / f"{key}.json"
        if cached.is_file():
            with self._lock:
                self.counts["hits"] += 1
            return json.loads(cached.read_text())

        folder = self._folders.get()
        try:
            name = re.sub(r"[^\w.-]", "_", deck.name)
            deck_path = folder / f"{name}.sp"
            deck_path.write_text(deck.text)
            environment = dict(os.environ, OMP_NUM_THREADS="1")
            result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                                    capture_output=True, text=True,
                                    stdin=subprocess.DEVNULL, env=environment)
            output = result.stdout + result.stderr
            (folder / f"{name}.log").write_text(output)
        finally:
            self._folders.put(folder)

        values = parse_output(deck, output, result.returncode)
        replace_text(cached, json.dumps(values))
        with self._lock:
            self.counts["runs"] += 1
        return values

    def run_all(self, decks, label=""):
        """Run decks on the pool; results in the order given."""
        decks = list(decks)
        done = 0
        results = [None] * len(decks)
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = {pool.submit(self.run, deck): index for index, deck in enumerate(decks)}
            for future in futures:
                results[futures[future]] = future.result()
                done += 1
                if self.progress and sys.stderr.isatty():
                    print(f"\r  {label}: {done}/{len(decks)} decks", end="", file=sys.stderr,
                          flush=True)
        if self.progress and decks:
            lead = "\r" if sys.stderr.isatty() else ""
            print(f"{lead}  {label}: {len(decks)} decks, {self.counts['runs']} runs and "
                  f"{self.counts['hits']} cache hits so far", file=sys.stderr)
        return results
