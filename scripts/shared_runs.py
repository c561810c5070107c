"""Runs that several benches make alike, simulated once.

The channel benches each find the locked state at their corner, and the linearity, pedestal and
model benches each run the same mid-span flat record. Such a run is keyed by what ngspice reads:
the deck with its run folder's paths taken out, the header and netlist that it includes (less
their comment lines), the folder's files that it names or that the logic reads, the compiled
logic, the .spiceinit files and the ngspice binary. The first bench to reach a key runs it, under
a lock, and keeps its log and the files that the run wrote; another bench with the same key waits
for it and copies them. A run that fails keeps nothing, so the next bench runs it again and fails
alike.
"""

import fcntl
import hashlib
import os
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STORE = ROOT / "build" / "shared_runs"
# Files in a run folder that the logic's wrapper reads without the deck naming them
LOGIC_INPUTS = ("locked_trim.txt",)
KEY_VERSION = "1"


class StoreError(Exception):
    pass


def _file_digest(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def _netlist_digest(path):
    """The digest of an included file without its comment lines: signoff titles each bench's copy
    of the cells with the bench's name, and a comment line changes nothing that ngspice does."""
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("*")]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def run_key(env, deck):
    """The key of a deck run in env.folder: equal for equal runs in any folder."""
    folder = str(env.folder)
    included = deck.replace(str(env.header), "<header>").replace(str(env.netlist), "<netlist>")
    parts = [f"version {KEY_VERSION}", included.replace(folder, "<folder>"),
             f"header {_netlist_digest(env.header)}", f"netlist {_netlist_digest(env.netlist)}"]
    # The folder's files that the deck names, by the path that it gives them
    names = set()
    for piece in included.split(folder + "/")[1:]:
        name = piece.split('"')[0].split()[0] if piece.strip() else ""
        if name:
            names.add(name)
    if "d_cosim" in deck:
        names.update(LOGIC_INPUTS)
        # A deck that only defines the logic's model runs without it; one that runs it fails in ngspice
        logic = Path(env.folder) / "logic.vvp"
        parts.append(f"logic {_file_digest(logic) if logic.exists() else 'absent'}")
    for name in sorted(names):
        path = Path(env.folder) / name
        parts.append(f"input {name} {_file_digest(path) if path.is_file() else 'absent'}")
    # ngspice reads .spiceinit from the folder that SPICE_USERINIT_DIR names and from the run folder.
    # signoff's loads the compiled device models and puts the project's root on the source path,
    # which these decks, whose includes are all absolute, never search; a copy of the project (a
    # planted fault's) thus keys its runs as the project does.
    for label, directory in (("userinit", os.environ.get("SPICE_USERINIT_DIR")), ("spiceinit", str(env.folder))):
        spiceinit = Path(directory) / ".spiceinit" if directory else None
        if spiceinit is None or not spiceinit.is_file():
            parts.append(f"{label} absent")
            continue
        text = spiceinit.read_text().replace(str(ROOT), "<root>")
        parts.append(f"{label} {hashlib.sha256(text.encode()).hexdigest()}")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise StoreError("ngspice is not on the path")
    parts.append(f"ngspice {_file_digest(ngspice)}")
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


def folder_state(folder):
    """Each regular file's size and modification time, to find what a run wrote."""
    return {entry.name: (entry.stat().st_size, entry.stat().st_mtime_ns)
            for entry in os.scandir(folder) if entry.is_file(follow_symlinks=False)}


def written_files(before, after, skip):
    return sorted(name for name, state in after.items() if name not in skip and before.get(name) != state)


class SharedRun:
    """A lock on one key; inside it, the stored run if there is one, or room to store it."""

    def __init__(self, key, store=None):
        self.store = Path(store) if store is not None else STORE
        self.key = key
        self.entry = self.store / key
        self._lock = None

    def __enter__(self):
        self.store.mkdir(parents=True, exist_ok=True)
        self._lock = open(self.store / f"{self.key}.lock", "w")
        fcntl.flock(self._lock, fcntl.LOCK_EX)
        return self

    def __exit__(self, *exc):
        fcntl.flock(self._lock, fcntl.LOCK_UN)
        self._lock.close()
        return False

    def stored(self):
        return (self.entry / "log").is_file()

    def save(self, log_text, folder, names):
        partial = self.store / f"{self.key}.partial"
        if partial.exists():
            shutil.rmtree(partial)
        (partial / "files").mkdir(parents=True)
        for name in names:
            shutil.copy2(Path(folder) / name, partial / "files" / name)
        (partial / "log").write_text(log_text)
        os.rename(partial, self.entry)

    def restore(self, folder):
        """Copy the stored run's files into the folder and return its log."""
        files = self.entry / "files"
        if not files.is_dir():
            raise StoreError(f"{self.entry} holds a log but no files folder")
        for path in sorted(files.iterdir()):
            shutil.copy2(path, Path(folder) / path.name)
        return (self.entry / "log").read_text()
