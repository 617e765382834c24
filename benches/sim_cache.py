"""Identical simulations run once within one sign-off run.

`make test` names a folder in SOALO_SIM_CACHE for its sign-off runs and their planted faults. A
simulation that one bench of the run has already made is taken from there by any other: the model and
loop benches characterise the same circuits at each corner, the divider, model, loop and pump benches
run oscillator points that the vco bench runs, and a planted fault's benches run again every circuit
that its patch leaves as it was. Where SOALO_SIM_CACHE is unset, as under `signoff sim`, every
simulation runs.

A result is stored under the SHA-256 of all that it depends on: the deck's text without its comment
lines, with the project's included files spliced in and only the subcircuits that its instances reach
(the kit's files, which no run writes, by path, size and time), the .spiceinit beside the deck, the
programs named in a d_cosim's sim_args, and ngspice's own version and binary. Callers that store a measured value add the source of the code that
measured it. A patch that changes any of these changes the key, so it never meets a stored result.

Two benches that want the same result at once do not both make it: each result is made under a lock
of its key, and the other waits for it.
"""

import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
from contextlib import contextmanager
from pathlib import Path

FOLDER = "SOALO_SIM_CACHE"
DIRECTIVES = (".include", ".inc", ".lib")
SIM_ARGS = re.compile(r"sim_args\s*=\s*\[([^\]]*)\]", re.I)
QUOTED = re.compile(r"\"([^\"]+)\"")

_files = {}
_tool = []


class CacheError(Exception):
    pass


def folder():
    """The run's folder of stored results, or None where no run shares its simulations."""
    name = os.environ.get(FOLDER, "").strip()
    if not name:
        return None
    path = Path(name)
    if not path.is_absolute():
        raise CacheError(f"{FOLDER} must be an absolute path, not {name!r}")
    path.mkdir(parents=True, exist_ok=True)
    return path


def digest(*parts):
    hashed = hashlib.sha256()
    for part in parts:
        data = part if isinstance(part, bytes) else str(part).encode()
        hashed.update(len(data).to_bytes(8, "little"))
        hashed.update(data)
    return hashed.hexdigest()


def kit_file(path):
    root = os.environ.get("PDK_ROOT", "").strip()
    if not root:
        return False
    try:
        return path.resolve().is_relative_to(Path(root).resolve())
    except OSError:
        return False


def file_lines(path, within=()):
    """Lines of an included project file with its own includes spliced in, or for a kit file one line of
    its path, size and time."""
    path = Path(path)
    try:
        stat = path.stat()
    except OSError:
        return [f"missing {path}"]
    memo = (str(path.resolve()), stat.st_size, stat.st_mtime_ns)
    if memo[0] in within:
        raise CacheError(f"{path} includes itself")
    if memo not in _files:
        if kit_file(path):
            _files[memo] = [digest("kit", *memo)]
        else:
            _files[memo] = spliced(path.read_text(errors="replace"), path.parent, (*within, memo[0]))
    return _files[memo]


def spliced(text, base, within=()):
    """A deck's lines with comment and blank lines dropped, continuations joined and each .include spliced in.
    A relative include is looked for beside the including file, base for the deck itself. A .lib call keeps
    the whole file's key, since it reads one section of it."""
    joined = []
    for line in text.split("\n"):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    kept = []
    for line in joined:
        fields = line.split()
        if fields[0].lower() in DIRECTIVES and len(fields) >= 2:
            path = Path(fields[1].strip("'\""))
            if not path.is_absolute():
                path = Path(base) / path
            included = file_lines(path, within)
            if fields[0].lower() == ".lib" or kit_file(path):
                kept.append(" ".join([fields[0].lower(), digest(*included), *fields[2:]]))
            else:
                kept.extend(included)
        else:
            kept.append(line)
    return kept


def reached(lines):
    """The deck's own lines and the definitions of the subcircuits that its instances reach, each subcircuit
    once by name. A subcircuit that no instance reaches changes nothing in a run, so a patch to it leaves
    the key as it was. Any word of an instance line that names a subcircuit counts as a use."""
    top, bodies, current = [], {}, None
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise CacheError(f"a subcircuit inside {current}: {line}")
            current = line.split()[1].lower()
            bodies.setdefault(current, []).append(line)
        elif word == ".ends":
            if current is None:
                raise CacheError(f"an .ends outside a subcircuit: {line}")
            bodies[current].append(line)
            current = None
        else:
            (top if current is None else bodies[current]).append(line)
    if current is not None:
        raise CacheError(f"subcircuit {current} has no .ends")

    def uses(body):
        names = set()
        for line in body:
            if line[0] in "xX":
                names.update(word for word in line.lower().replace("{", " ").replace("}", " ").split()[1:] if word in bodies)
        return names

    wanted, waiting = set(), uses(top)
    while waiting:
        name = waiting.pop()
        if name not in wanted:
            wanted.add(name)
            waiting |= uses(bodies[name]) - wanted
    return top + [line for name in sorted(wanted) for line in bodies[name]]


def text_key(text, base):
    """Key of a deck's text: its own lines and the subcircuits that it reaches, with every project include
    spliced in and every kit file by path, size and time. Comments, blank lines and the layout of
    continuation lines change nothing."""
    return digest("deck", "\n".join(reached(spliced(text, base))))


def tool_key():
    """ngspice's version line and the binary's path, size and time, once a process."""
    if not _tool:
        binary = shutil.which("ngspice")
        if not binary:
            raise CacheError("ngspice is not on PATH")
        stat = Path(binary).stat()
        version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
        home = Path(os.environ.get("HOME", "/nonexistent")) / ".spiceinit"
        init = home.read_text(errors="replace") if home.is_file() else ""
        _tool.append(digest("ngspice", binary, stat.st_size, stat.st_mtime_ns, version, init))
    return _tool[0]


def deck_key(deck, work):
    """Key of one batch run of the deck in work."""
    deck, work = Path(deck), Path(work)
    text = deck.read_text(errors="replace")
    parts = [tool_key(), text_key(text, work)]
    init = work / ".spiceinit"
    parts.append(text_key(init.read_text(errors="replace"), work) if init.is_file() else "no .spiceinit")
    for listed in SIM_ARGS.findall(text):
        for name in QUOTED.findall(listed):
            path = Path(name) if Path(name).is_absolute() else work / name
            parts.append(digest(path.read_bytes()) if path.is_file() else f"missing {name}")
    return digest(*parts)


def source_key(*modules):
    """Key of the source of the modules that measure a stored value."""
    return digest(*(Path(module.__file__).read_bytes() for module in modules))


@contextmanager
def locked(root, key):
    with open(root / f"{key}.lock", "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def try_lock(root, key):
    """An open, locked handle on the key's lock, or None where another process holds it."""
    handle = open(root / f"{key}.lock", "a")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.close()
        return None
    return handle


def release(handle):
    fcntl.flock(handle, fcntl.LOCK_UN)
    handle.close()


def load(root, key):
    path = root / f"{key}.json"
    if not path.is_file():
        return None
    try:
        return json.loads(path.read_text())
    except ValueError as error:
        raise CacheError(f"{path}: {error}") from None


def store(root, key, value):
    path = root / f"{key}.json"
    part = path.with_name(f"{path.name}.{os.getpid()}")
    part.write_text(json.dumps(value))
    os.replace(part, path)


def shared(keys, compute):
    """The value of each key, taken where stored and otherwise made by compute(wanted), which gets the keys
    to make and gives {key: JSON value}. Keys that another process is making are waited for once this
    process has made its own, and made here where that process stored nothing."""
    root = folder()
    if root is None:
        return compute(list(dict.fromkeys(keys)))
    found, mine, theirs = {}, {}, []
    try:
        for key in dict.fromkeys(keys):
            value = load(root, key)
            if value is not None:
                found[key] = value
                continue
            handle = try_lock(root, key)
            if handle is None:
                theirs.append(key)
                continue
            value = load(root, key)
            if value is not None:
                found[key] = value
                release(handle)
            else:
                mine[key] = handle
        if mine:
            made = compute(list(mine))
            for key in mine:
                if key not in made:
                    raise CacheError(f"the computation gave no value for {key}")
                store(root, key, made[key])
                found[key] = made[key]
    finally:
        for handle in mine.values():
            release(handle)
    for key in theirs:
        with locked(root, key):
            value = load(root, key)
            if value is None:
                value = compute([key])[key]
                store(root, key, value)
        found[key] = value
    return found


def snapshot(work):
    return {path.name: (path.stat().st_mtime_ns, path.stat().st_size) for path in Path(work).iterdir() if path.is_file()}


def run_ngspice(deck, work, timeout_s, shared=True):
    """A batch run of the deck in work, as subprocess.run gives it, and whether it came from the store.
    A shared run is taken from the store where it is there, and a stored run puts back every file that it
    wrote into work; a run that no other bench makes (shared false) is not stored. Only runs that exit 0 are
    stored; a time-out raises subprocess.TimeoutExpired as subprocess.run does."""
    deck, work = Path(deck), Path(work)
    command = ["ngspice", "-b", deck.name]
    root = folder() if shared else None
    if root is None:
        return subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=timeout_s), False
    key = deck_key(deck, work)
    with locked(root, key):
        entry = load(root, key)
        if entry is not None:
            stored = root / key
            for name in entry["files"]:
                shutil.copyfile(stored / name, work / name)
            return subprocess.CompletedProcess(command, 0, entry["stdout"], entry["stderr"]), True
        before = snapshot(work)
        done = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=timeout_s)
        if done.returncode == 0:
            after = snapshot(work)
            written = sorted(name for name, mark in after.items() if before.get(name) != mark and name != deck.name)
            stored = root / key
            part = root / f"{key}.{os.getpid()}"
            shutil.rmtree(part, ignore_errors=True)
            part.mkdir()
            for name in written:
                shutil.copyfile(work / name, part / name)
            shutil.rmtree(stored, ignore_errors=True)
            os.replace(part, stored)
            store(root, key, {"files": written, "stdout": done.stdout, "stderr": done.stderr})
        return done, False
