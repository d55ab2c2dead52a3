"""benches/simstore.py: finished ngspice runs kept by what they simulate.

Within one sign-off run the same deck is simulated by several benches at a
corner: the lane bench repeats every step of the model bench (pulse, preamp,
clock arrival, the strobe and deskew code sweeps), and the strobe and deskew
benches run the same sweeps as the model's delay tables.  A deck run through
this store is simulated once for a corner; every later bench that asks for the
same simulation waits for it, then takes a copy of its log and of the files it
wrote, and says so in its output (architecture, section 4, run time).

What makes two runs the same (the key, a sha256 over):
  - the ngspice version and this store's format;
  - the deck's text, with the run folder, the project's root, the header and
    the netlist written as tokens;
  - the header's text (kit models, corner, seed, temperature, supply);
  - the text of every file the deck includes (recursively), the kit's files
    by path, size and time;
  - of the netlist (every listed cell), its lines outside any subcircuit and
    the subcircuits the deck reaches through its instances (from the deck,
    the files it includes and the reached subcircuits), not the others: a
    change in a cell the deck does not reach does not change its key;
  - every file of the run folder that the deck names, by content;
  - the .spiceinit that ngspice reads (run folder, then HOME).

The store lives beside the sign-off run's own folders (the outermost folder
above the run folder that holds signoff's `.signoff`), so it is emptied with
them at every run, and a fault's reruns (whose folders signoff puts inside the
whole run's) find it.  Outside a sign-off run folder nothing is stored.

A run that fails is not stored.  A stored run is listed in done.json with the
size and sha256 of every file it wrote.  One whose file is missing or differs
(a copy of the build that left a large file out, a damaged store) is not used:
the bench says so and simulates the deck again, and a copy never gives a file
that differs from the one the simulation wrote.
"""
import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess

FORMAT = "karlrx simstore 1"
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+(\"?)([^\s\"]+)\1", re.I | re.M)
_NGSPICE = None


class StoreError(Exception):
    pass


def ngspice_version():
    global _NGSPICE
    if _NGSPICE is None:
        try:
            p = subprocess.run(["ngspice", "-v"], capture_output=True, text=True,
                               timeout=60)
        except (OSError, subprocess.TimeoutExpired) as e:
            raise StoreError(f"ngspice -v could not run: {e}")
        v = [ln for ln in p.stdout.splitlines() if "ngspice" in ln.lower()]
        if not v:
            raise StoreError("ngspice -v printed no version line")
        _NGSPICE = v[0].strip("* ").strip()
    return _NGSPICE


def joined_lines(text):
    """SPICE lines with their '+' continuations joined."""
    out = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:]
        else:
            out.append(ln)
    return out


def instance_models(text):
    """Subcircuit names of the X instances in a text (lower case)."""
    names = set()
    for ln in joined_lines(text):
        tok = ln.split()
        if not tok or tok[0][0] not in "xX":
            continue
        tok = [t for t in tok[1:] if "=" not in t and t.lower() != "params:"]
        if tok:
            names.add(tok[-1].lower())
    return names


def split_netlist(text):
    """A netlist -> (lines outside subcircuits, {name: [subcircuit texts]})."""
    outside, subs, cur, name = [], {}, None, None
    for ln in joined_lines(text):
        tok = ln.split()
        low = tok[0].lower() if tok else ""
        if cur is None:
            if low == ".subckt" and len(tok) > 1:
                cur, name = [ln], tok[1].lower()
            else:
                outside.append(ln)
        else:
            cur.append(ln)
            if low == ".ends":
                # a parent cell's netlist repeats its unit cells: every
                # definition under a name is kept, in the netlist's order
                subs.setdefault(name, []).append("\n".join(cur))
                cur = None
    if cur is not None:
        raise StoreError(f"subcircuit {name} of the netlist has no .ends")
    return "\n".join(outside), subs


class Deck:
    """The parts of a deck's key, read from the files it names."""

    def __init__(self, text, rundir, root, header, netlist):
        self.rundir, self.root = rundir, root
        self.header, self.netlist = header, netlist
        self.kit = os.environ.get("PDK_ROOT") or "/opt/pdk"
        self.parts = [("format", FORMAT), ("ngspice", ngspice_version()),
                      ("deck", self.norm(text))]
        self.texts = [text]
        self.seen = set()
        self.uses_netlist = False
        self.includes(text, rundir)
        if self.uses_netlist:
            self.cells()
        self.named_files(text)
        for p in (os.path.join(rundir, ".spiceinit"),
                  os.path.join(os.environ.get("HOME", ""), ".spiceinit")):
            if os.path.isfile(p):
                self.parts.append(("spiceinit", p == os.path.join(rundir, ".spiceinit"),
                                   open(p, errors="replace").read()))

    def norm(self, s):
        return normalise(s, self.rundir, self.root, self.header, self.netlist)

    def resolve(self, path, base):
        path = os.path.expandvars(path.replace("$ROOT", self.root))
        if not os.path.isabs(path):
            path = os.path.join(base, path)
        return os.path.realpath(path)

    def includes(self, text, base):
        for m in INCLUDE.finditer(text):
            path = self.resolve(m.group(2), base)
            if path in self.seen:
                continue
            self.seen.add(path)
            if path == os.path.realpath(self.netlist):
                self.uses_netlist = True
            elif path.startswith(os.path.realpath(self.kit) + os.sep):
                st = os.stat(path) if os.path.isfile(path) else None
                self.parts.append(("kit", path, st and (st.st_size, st.st_mtime_ns)))
            elif not os.path.isfile(path):
                # ngspice will stop on it; the run is then not stored
                self.parts.append(("missing", self.norm(path)))
            else:
                sub = open(path, errors="replace").read()
                self.parts.append(("file", self.norm(path), self.norm(sub)))
                self.texts.append(sub)
                self.includes(sub, os.path.dirname(path))

    def cells(self):
        outside, subs = split_netlist(open(self.netlist, errors="replace").read())
        # outside the subcircuits: what is not a comment, a blank or .end
        # (each cell's netlist file brings its own comments and .end)
        keep = [ln for ln in outside.splitlines() if ln.strip()
                and ln.strip()[0] != "*" and ln.strip().lower() != ".end"]
        self.parts.append(("netlist outside subcircuits", self.norm("\n".join(keep))))
        todo, reached = set(), set()
        for t in self.texts:
            todo |= instance_models(t)
        while todo:
            n = todo.pop()
            if n in reached or n not in subs:
                continue          # a kit device or a level's own subcircuit
            reached.add(n)
            for t in subs[n]:
                todo |= instance_models(t)
        for n in sorted(reached):
            self.parts.append(("cell", n, subs[n]))

    def named_files(self, text):
        """Files of the run folder that the deck names outside its includes."""
        for tok in sorted(set(re.findall(r"[^\s\"'=(),]+", text))):
            if not tok.startswith(self.rundir + os.sep):
                continue
            p = os.path.realpath(tok)
            if p not in self.seen and os.path.isfile(p):
                self.parts.append(("run file", self.norm(tok), sha256(p)))

    def key(self):
        h = hashlib.sha256()
        for part in self.parts:
            h.update(json.dumps(part, default=str).encode())
            h.update(b"\0")
        return h.hexdigest()


def tokens(rundir, root, header, netlist):
    """Paths written as tokens in a key and in a stored log, most specific first."""
    out = []
    for path, tok in ((header, "<HEADER>"), (netlist, "<NETLIST>"), (rundir, "<RUN>"),
                      (root, "<ROOT>")):
        for p in dict.fromkeys([path, os.path.abspath(path), os.path.realpath(path)]):
            out.append((p, tok))
    return out


def normalise(s, rundir, root, header, netlist):
    for p, tok in tokens(rundir, root, header, netlist):
        s = s.replace(p, tok)
    return s


def restore(s, rundir, root, header, netlist):
    for tok, p in (("<HEADER>", header), ("<NETLIST>", netlist), ("<RUN>", rundir),
                   ("<ROOT>", root)):
        s = s.replace(tok, p)
    return s


def sha256(path):
    h = hashlib.sha256()
    with open(path, "rb") as f:
        for block in iter(lambda: f.read(1 << 20), b""):
            h.update(block)
    return h.hexdigest()


def store_dir(rundir):
    """The store of the sign-off run that holds rundir, or None: the outermost
    folder above it that signoff marks as a run's (`.signoff`).  A fault's run
    writes its own marked folder inside the whole run's, so a fault's benches
    find the runs of the whole run: a deck that the fault leaves unchanged (no
    subcircuit it reaches is patched) is not simulated again."""
    d = os.path.abspath(rundir)      # not resolved: a copied build keeps its own store
    found = None
    while True:
        if os.path.exists(os.path.join(d, ".signoff")):
            found = d
        up = os.path.dirname(d)
        if up == d:
            return found and os.path.join(found, "simstore")
        d = up


def names(text, rundir, n):
    """Does the deck name the file n of its run folder (by its path or its name)?"""
    if os.path.join(rundir, n) in text:
        return True
    return re.search(r"(^|[\s\"'=(,])" + re.escape(n) + r"($|[\s\"'),])", text, re.M) is not None


def snapshot(rundir):
    out = {}
    for n in os.listdir(rundir):
        p = os.path.join(rundir, n)
        if os.path.isfile(p):
            st = os.stat(p)
            out[n] = (st.st_size, st.st_mtime_ns)
    return out


def run(text, name, rundir, root, header, netlist, simulate, say=print):
    """Simulate `text` (deck `name` in rundir) through the store.

    simulate() writes name.sp and name.log in rundir, runs ngspice, fails the
    bench on a failed run and returns the log's text.  Returns the log's text,
    of this run or of the stored one."""
    sdir = store_dir(rundir)
    if sdir is None:
        say(f"note: deck {name}: no sign-off run folder above {rundir}, run without the store")
        return simulate()
    deck = Deck(text, rundir, root, header, netlist)
    key = deck.key()
    os.makedirs(sdir, exist_ok=True)
    kdir = os.path.join(sdir, key)
    with open(os.path.join(sdir, key + ".lock"), "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)          # a second bench waits here
        done = os.path.join(kdir, "done.json")
        if os.path.isfile(done):
            why = check(kdir, done)
            if not why:
                return reuse(kdir, done, text, name, (rundir, root, header, netlist), say)
            # a stored run that is incomplete (a copy of the build that left a
            # large file out) or damaged is not used: said, then simulated again
            say(f"note: deck {name}: the stored run {kdir} is not used ({why}); "
                f"simulating it again")
            shutil.rmtree(kdir)
        before = snapshot(rundir)
        log_text = simulate()
        after = snapshot(rundir)
        # the simulation's output files: those it wrote that the deck names
        # (the bench's own logs, signoff's command.log among them, are not)
        outs = sorted(n for n in after if after[n] != before.get(n)
                      and n not in (name + ".sp", name + ".log") and names(text, rundir, n))
        tmp = kdir + ".tmp"
        shutil.rmtree(tmp, ignore_errors=True)
        os.makedirs(tmp)
        rec = {"format": FORMAT, "name": name, "run_folder": rundir, "files": {}}
        for n in outs:
            shutil.copyfile(os.path.join(rundir, n), os.path.join(tmp, n))
            rec["files"][n] = [os.path.getsize(os.path.join(tmp, n)),
                               sha256(os.path.join(tmp, n))]
        with open(os.path.join(tmp, "log"), "w") as f:
            f.write(deck.norm(log_text))
        rec["log_sha256"] = sha256(os.path.join(tmp, "log"))
        with open(os.path.join(tmp, "done.json"), "w") as f:
            json.dump(rec, f, indent=1)
        os.rename(tmp, kdir)
        return log_text


def check(kdir, done):
    """Why a stored run can't be used ('' when it can)."""
    try:
        rec = json.load(open(done))
        if rec.get("format") != FORMAT:
            return f"format {rec.get('format')!r}, not {FORMAT!r}"
        files = sorted(rec["files"].items()) + [("log", (None, rec["log_sha256"]))]
    except (OSError, ValueError, KeyError, AttributeError) as e:
        return f"done.json unreadable: {e}"
    for n, (size, digest) in files:
        p = os.path.join(kdir, n)
        if not os.path.isfile(p):
            return f"file {n} is missing"
        if (size is not None and os.path.getsize(p) != size) or sha256(p) != digest:
            return f"file {n} is truncated or changed"
    return ""


def reuse(kdir, done, text, name, paths, say):
    rundir = paths[0]
    rec = json.load(open(done))
    for n in rec["files"]:
        dst = os.path.join(rundir, n)
        if os.path.lexists(dst):
            os.remove(dst)
        shutil.copyfile(os.path.join(kdir, n), dst)
    with open(os.path.join(rundir, name + ".sp"), "w") as f:
        f.write(text)
    log_text = open(os.path.join(kdir, "log"), errors="replace").read()
    log_text = restore(log_text, *paths)
    with open(os.path.join(rundir, name + ".log"), "w") as f:
        f.write(log_text)
    with open(os.path.join(rundir, name + ".reused"), "w") as f:
        f.write(f"deck {name}: the same simulation as deck {rec['name']} of run folder "
                f"{rec['run_folder']} (benches/simstore.py, key {os.path.basename(kdir)})\n")
    say(f"note: deck {name}: the same simulation ran in {rec['run_folder']} "
        f"(deck {rec['name']}); its log and {len(rec['files'])} output file(s) copied "
        f"(key {os.path.basename(kdir)[:16]})")
    return log_text
