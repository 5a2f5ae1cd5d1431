# =============================================================================
# faceff/library/spice.py  deck rendering, ngspice runs, cache
# =============================================================================
import fcntl
import hashlib
import json
import math
import os
import queue
import re
import signal
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from faceff.errors import RunError
from faceff.files import replace_text

PACKAGE = Path(__file__).resolve().parent.parent
DECKS = PACKAGE / "decks"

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
QUOTED_LINES = 3
_FIELD = re.compile(r"\{\{(\w+)\}\}")

# .include FILE, .inc FILE and .lib FILE SECTION; a .lib with one word opens a section
_INCLUDE = re.compile(r"""^(\s*\.(include|inc|lib)\s+)("[^"]*"|'[^']*'|\S+)(.*)$""", re.I)

CACHE_FORMAT = 2
_ENTRY_FIELDS = {"format", "deck", "key", "values", "sha256"}

# model file and section of each include that model_section wrote into a deck
_SECTION_INCLUDES = {}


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
            _SECTION_INCLUDES[os.path.normpath(target)] = f"{path} section {section}"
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
# Included files
# -----------------------------------------------------------------------------
def include_target(line):
    """File named by an include line, or None for any other line."""
    match = _INCLUDE.match(line)
    if not match:
        return None
    if match.group(2).lower() == "lib" and not match.group(4).split():
        return None
    return match.group(3).strip("\"'")


@lru_cache(maxsize=None)
def _file_facts(path, size, modified, changed, inode):
    """Digest of one file's bytes and the files it includes, resolved."""
    data = Path(path).read_bytes()
    includes = []
    for line in data.decode("latin-1").splitlines():
        target = include_target(line)
        if target is not None:
            includes.append(os.path.normpath(os.path.join(os.path.dirname(path), target)))
    return hashlib.sha256(data).hexdigest(), tuple(includes)


def content_digest(path, chain=(), origin=None):
    """SHA-256 of a file's content and of every file it includes, at any depth.

    Paths do not enter the digest, so moving a kit or a clone keeps it. origin
    names what includes path when chain is empty, for the error of a missing file.
    """
    path = os.path.normpath(os.path.abspath(path))
    if path in chain:
        raise RunError(f"{path} includes itself through {' -> '.join(chain)}")
    try:
        stat = os.stat(path)
    except OSError:
        including = chain[-1] if chain else origin
        where = f" (included by {including})" if including else ""
        raise RunError(f"included file {path}{where} is missing") from None
    digest, includes = _file_facts(path, stat.st_size, stat.st_mtime_ns, stat.st_ctime_ns,
                                   stat.st_ino)
    if not includes:
        return digest
    combined = hashlib.sha256(digest.encode())
    for target in includes:
        combined.update(b"\0" + content_digest(target, (*chain, path)).encode())
    return combined.hexdigest()


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Deck:
    name: str
    text: str
    tags: tuple                  # expected point tags, in order
    values: tuple                # names each tag must carry

    def keyed_text(self):
        """Deck text with every included file named by its content digest."""
        lines = []
        for line in self.text.splitlines():
            target = include_target(line)
            if target is not None:
                if not os.path.isabs(target):
                    raise RunError(f"{self.name}: include {target} is not an absolute path")
                match = _INCLUDE.match(line)
                origin = f"deck {self.name}"
                section = _SECTION_INCLUDES.get(os.path.normpath(target))
                if section is not None:
                    origin = f"{section}, in {origin}"
                line = f"{match.group(1)}<{content_digest(target, origin=origin)}>{match.group(4)}"
            lines.append(line)
        return "\n".join(lines)

    def key(self):
        digest = hashlib.sha256()
        for part in (f"faceff cache {CACHE_FORMAT}", self.name, " ".join(self.tags),
                     " ".join(self.values), SPICEINIT, ngspice_version(), self.keyed_text()):
            digest.update(part.encode())
            digest.update(b"\0")
        return digest.hexdigest()


def _failure_lines(text):
    return [line.strip() for line in text.splitlines()
            if not line.startswith(TAG) and any(pattern.search(line) for pattern in FAILURES)]


def _quote(lines):
    return "".join(f"\n    {line}" for line in lines[:QUOTED_LINES])


def parse_output(deck, text, returncode, log=None):
    """Measures of every tag, or RunError on any sign of a failed run."""
    where = f" (log {log})" if log else ""

    def fail(message, lines=()):
        raise RunError(f"{deck.name}: {message}{where}{_quote(list(lines))}")

    # exit status and failure lines
    failures = _failure_lines(text)
    if returncode != 0:
        if returncode < 0:
            reason = f"ngspice ended on signal {signal.Signals(-returncode).name}"
        else:
            reason = f"ngspice exited with {returncode}"
        tail = [line.strip() for line in text.splitlines() if line.strip()][-QUOTED_LINES:]
        fail(reason, failures or tail)
    if failures:
        fail(f"ngspice said: {failures[0]}", failures[1:])

    # tagged points
    results = {}
    for line in text.splitlines():
        if not line.startswith(TAG + " "):
            continue
        words = line.split()
        if len(words) < 2:
            fail(f"tag line without a tag: {line.strip()!r}")
        tag, pairs = words[1], words[2:]
        values = {}
        for pair in pairs:
            name, _, value = pair.partition("=")
            try:
                values[name] = float(value)
            except ValueError:
                fail(f"point {tag} has no value for {name}: {line.strip()}")
            if not math.isfinite(values[name]):
                fail(f"point {tag} gave {name} = {value}: {line.strip()}")
        if tag in results:
            fail(f"point {tag} reported twice")
        results[tag] = values

    # every expected point, nothing else
    for tag in deck.tags:
        if tag not in results:
            fail(f"point {tag} printed no measures")
        missing = [name for name in deck.values if name not in results[tag]]
        if missing:
            fail(f"point {tag} lacks {', '.join(missing)}")
    extra = set(results) - set(deck.tags)
    if extra:
        fail(f"unexpected points {sorted(extra)}")
    return results


# -----------------------------------------------------------------------------
# Cache entries
# -----------------------------------------------------------------------------
class DamagedEntry(Exception):
    """A cache entry that fails its own check."""


def _checksum(body):
    text = json.dumps(body, sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()


def entry_text(deck, key, values):
    body = {"deck": deck.name, "key": key, "values": values}
    return json.dumps({"format": CACHE_FORMAT, **body, "sha256": _checksum(body)}) + "\n"


def read_entry(deck, key, path):
    """Measures held by a cache entry, or DamagedEntry saying what is wrong."""
    data = path.read_bytes()
    if not data.strip():
        raise DamagedEntry("it is empty")
    try:
        entry = json.loads(data.decode("utf-8"))
    except UnicodeDecodeError:
        raise DamagedEntry("it is not UTF-8 text") from None
    except json.JSONDecodeError as error:
        raise DamagedEntry(f"it is not JSON ({error})") from None

    # envelope
    if not isinstance(entry, dict) or set(entry) != _ENTRY_FIELDS:
        raise DamagedEntry("its fields are not those of a cache entry")
    if entry["format"] != CACHE_FORMAT:
        raise DamagedEntry(f"it has format {entry['format']!r}, not {CACHE_FORMAT}")
    if entry["key"] != key or entry["deck"] != deck.name:
        raise DamagedEntry("it belongs to another deck")
    body = {name: entry[name] for name in ("deck", "key", "values")}
    if entry["sha256"] != _checksum(body):
        raise DamagedEntry("its checksum does not match its content")

    # points
    values = entry["values"]
    if not isinstance(values, dict) or list(values) != list(deck.tags):
        raise DamagedEntry(f"its points are not {', '.join(deck.tags)}")
    for tag, measures in values.items():
        if not isinstance(measures, dict) or any(name not in measures for name in deck.values):
            raise DamagedEntry(f"point {tag} lacks a measure")
        for name, value in measures.items():
            if type(value) is not float or not math.isfinite(value):
                raise DamagedEntry(f"point {tag} has {name} = {value!r}")
    return values


# -----------------------------------------------------------------------------
# Runner
# -----------------------------------------------------------------------------
class Cancelled(RunError):
    """A run stopped because another run of the same batch failed."""


def _file_name(deck):
    return re.sub(r"[^\w.-]", "_", deck.name)


@dataclass
class Runner:
    build: Path
    jobs: int = 1
    progress: bool = True
    counts: dict = field(default_factory=lambda: {"hits": 0, "runs": 0, "damaged": 0})

    def __post_init__(self):
        if type(self.jobs) is not int or self.jobs < 1:
            raise RunError(f"ngspice workers must be a whole number of 1 or more, "
                           f"not {self.jobs!r}")
        self.build = Path(self.build).resolve()
        if self.build.exists() and not self.build.is_dir():
            raise RunError(f"build folder {self.build} is a file")
        self.build.mkdir(parents=True, exist_ok=True)
        self._hold = self._take_build_folder()

        self.cache = self.build / "cache"
        self.cache.mkdir(exist_ok=True)
        self._folders = queue.Queue()
        for index in range(self.jobs):
            folder = self.build / "runs" / f"worker{index}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / ".spiceinit").write_text(SPICEINIT)
            self._folders.put(folder)
        self._lock = threading.Lock()
        self._stop = threading.Event()
        self._children = set()

    # build folder lock
    def _take_build_folder(self):
        hold = open(self.build / "lock", "a+")
        try:
            fcntl.flock(hold, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            hold.seek(0)
            holder = hold.read().strip() or "unknown"
            hold.close()
            raise RunError(f"build folder {self.build} is in use by another faceff build "
                           f"(pid {holder}); wait for it to end or give another --build") from None
        hold.seek(0)
        hold.truncate()
        hold.write(f"{os.getpid()}\n")
        hold.flush()
        return hold

    def close(self):
        if not self._hold.closed:
            self._hold.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    # one deck
    def run(self, deck):
        """Measures of one deck, from the cache or from an ngspice run.

        From the main thread the deck runs as a batch of one on a worker thread.
        Ctrl-C and SIGTERM raise in the main thread only, and one landing while that
        thread starts a child would leave the child unrecorded and running.
        """
        if threading.current_thread() is threading.main_thread():
            return self._batch([deck], "", progress=False)[0]

        key = deck.key()
        cached = self.cache / f"{key}.json"
        if cached.exists():
            try:
                values = read_entry(deck, key, cached)
            except DamagedEntry as damage:
                self._move_aside(deck, cached, damage)
            else:
                with self._lock:
                    self.counts["hits"] += 1
                return values

        folder = self._folders.get()
        try:
            values = self._simulate(deck, folder)
        finally:
            self._folders.put(folder)
        replace_text(cached, entry_text(deck, key, values))
        with self._lock:
            self.counts["runs"] += 1
        return values

    def _move_aside(self, deck, path, damage):
        aside = self.cache / "damaged"
        aside.mkdir(exist_ok=True)
        target, copy = aside / path.name, 1
        while target.exists():
            target, copy = aside / f"{path.stem}.{copy}.json", copy + 1
        os.replace(path, target)
        with self._lock:
            self.counts["damaged"] += 1
        print(f"faceff: cache entry {path} of {deck.name} is damaged ({damage}); "
              f"moved to {target} and run again", file=sys.stderr)

    def _simulate(self, deck, folder):
        """Run one deck; its deck and log files are kept only if it fails."""
        name = _file_name(deck)
        deck_path, log_path = folder / f"{name}.sp", folder / f"{name}.log"
        deck_path.write_text(deck.text)
        environment = dict(os.environ, OMP_NUM_THREADS="1")

        # A child of its own session does not see the terminal's Ctrl-C, so the
        # runner alone decides when it is killed.
        with self._lock:
            if self._stop.is_set():
                deck_path.unlink(missing_ok=True)
                raise Cancelled(f"{deck.name}: cancelled")
            process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder,
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL, env=environment, text=True,
                                       errors="replace", start_new_session=True)
            self._children.add(process)
        try:
            output, _ = process.communicate()
        except BaseException:
            process.kill()
            process.wait()
            deck_path.unlink(missing_ok=True)
            raise
        finally:
            with self._lock:
                self._children.discard(process)

        if self._stop.is_set():
            deck_path.unlink(missing_ok=True)
            raise Cancelled(f"{deck.name}: cancelled")
        log_path.write_text(output)
        values = parse_output(deck, output, process.returncode, log=log_path)
        deck_path.unlink()
        log_path.unlink()
        return values

    def cancel(self):
        """Stop the batch: no new runs start and running children are killed."""
        # A child starts under the lock, so it is recorded before it can be killed.
        self._stop.set()
        with self._lock:
            for process in self._children:
                process.kill()

    # many decks
    def run_all(self, decks, label="", finished=None):
        """Run decks on the pool; results in the order given.

        The first failure cancels the decks not yet run and kills the running
        ones, and is raised at once. Finished decks stay cached. finished, when
        given, is called in this thread with the index of each deck that ends.
        """
        return self._batch(decks, label, self.progress, finished)

    def _batch(self, decks, label, progress, finished=None):
        decks = list(decks)
        results = [None] * len(decks)

        # The failing worker stops the batch itself, before it can take the next deck.
        def attempt(deck):
            try:
                return self.run(deck)
            except BaseException:
                self.cancel()
                raise

        pool = ThreadPoolExecutor(max_workers=self.jobs)
        try:
            futures = {pool.submit(attempt, deck): index for index, deck in enumerate(decks)}
            for done, future in enumerate(as_completed(futures), 1):
                results[futures[future]] = future.result()
                if finished is not None:
                    finished(futures[future])
                if progress and sys.stderr.isatty():
                    print(f"\r  {label}: {done}/{len(decks)} decks", end="", file=sys.stderr,
                          flush=True)
        except BaseException:
            self.cancel()
            raise
        finally:
            pool.shutdown(wait=True, cancel_futures=True)
            self._stop.clear()
        if progress and decks:
            lead = "\r" if sys.stderr.isatty() else ""
            print(f"{lead}  {label}: {len(decks)} decks, {self.counts['runs']} runs and "
                  f"{self.counts['hits']} cache hits so far", file=sys.stderr)
        return results
