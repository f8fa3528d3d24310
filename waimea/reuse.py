"""Results of a deck already run, taken for an identical deck later in the same sign-off run.

signoff plants each fault in a copy of the project and reruns the benches of the row it names, with
the fault's run folders inside the sign-off run's own. A planted fault changes one block, so most of
the decks that such a rerun writes are the spec check's decks again, to the byte, around the same
blocks. A deck is taken from an earlier run only when everything ngspice reads for it is the same:

- the deck's own text, each include naming its file by the order in which the file is first met;
- every file that it includes or reads a library section from, and the files those include, read
  whole; of the subcircuits they define, only those that the deck instances, directly or through
  others, since a block that the deck does not instance does not enter its circuit;
- ngspice's start-up files (their sourcepath lines aside, since every include is resolved here
  without them), the compiled models that they load, the ngspice program itself and the environment
  variables that ngspice reads.

Where any of that cannot be read (an include not found beside the file that names it, an instance of
a subcircuit that no file read defines, a control command this module does not know, a redirection, a
written file outside the run folder, or a netlist line that may read a file), the deck is always run. The earlier run's outputs (its log, its error file and
each file that its control block writes with wrdata or write) are checked against the hashes kept
with it before they are copied, and the bench logs each deck so taken. Entries live in the sign-off
run's folder, which signoff empties at the start of every run, so nothing outlives the run.
"""
import hashlib
import json
import os
import re
import shutil
from pathlib import Path

INDEX = "deck_index"
# Control commands whose effects stay inside ngspice or go to the log, and the two that write files.
CONTROL = {"alter", "alterparam", "set", "unset", "let", "unlet", "destroy", "quit", "tran", "dc", "ac", "op",
           "noise", "meas", "measure", "echo", "print", "setplot", "if", "else", "end", "while", "foreach",
           "repeat", "break", "continue", "reset", "linearize", "rusage", "option", "options", "wrdata",
           "write", "remcirc", "display"}
WRITERS = {"wrdata", "write"}
# HOME is left out: ngspice reads its .spiceinit there, which start_files puts in the key. The locale
# is in, since it can change how numbers are read and printed.
ENVIRONMENT = ("LANG", "LC_ALL", "LC_NUMERIC", "SPICE_LIB_DIR", "SPICE_EXEC_DIR", "SPICE_SCRIPTS", "SPICE_NO_DATASEG_CHECK",
               "NGSPICE_INPUT_DIR", "SPICE_ASCIIRAWFILE")
_files = {}


class Unreadable(Exception):
    """What ngspice would read for a deck cannot be told here, so the deck is run."""


def digest(data):
    return hashlib.sha256(data if isinstance(data, bytes) else data.encode()).hexdigest()


def file_digest(path):
    """Hash of a file's bytes, kept for the process while its size and time stand."""
    path = Path(path)
    try:
        stat = path.stat()
    except OSError as error:
        raise Unreadable(f"{path} cannot be read") from error
    known = _files.get(path)
    if known and known[0] == (stat.st_size, stat.st_mtime_ns):
        return known[1]
    value = digest(path.read_bytes())
    _files[path] = ((stat.st_size, stat.st_mtime_ns), value)
    return value


# NETLIST TEXT

def strip_comment(line):
    """A netlist line without its in-line comment (ngspice's ';', ' $ ' and '//')."""
    for mark in (";", " $ ", "//"):
        if mark in line:
            line = line[:line.index(mark)]
    return line.strip()


def logical_lines(text):
    """Lines with continuations joined, as (whole text, text without in-line comments).

    The whole text goes into the key, in-line comments too, so that nothing ngspice might read is
    left out of it; the text without comments is what instances and includes are read from.
    """
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise Unreadable("a continuation line opens the file")
            whole, bare = lines[-1]
            lines[-1] = (whole + " " + line, (bare + " " + strip_comment(line[1:])).strip())
            continue
        lines.append((line, strip_comment(line)))
    lines = [pair for pair in lines if pair[1]]   # a line that is all in-line comment holds nothing
    for whole, line in lines:
        lowered = line.lower()
        if lowered.split()[0] in (".include", ".inc", ".lib"):
            continue
        if '"' in line or "file=" in lowered.replace(" ", "") or "simulation=" in lowered.replace(" ", ""):
            raise Unreadable(f"a line that may read a file: {line}")
    return lines


def reference(line):
    """Path of an .include line or of a .lib line that reads a section, or None."""
    words = line.split()
    head = words[0].lower()
    if head in (".include", ".inc"):
        if len(words) != 2:
            raise Unreadable(f"unread line: {line}")
        return words[1].strip("'\"")
    if head == ".lib":
        if len(words) == 3:
            return words[1].strip("'\"")
        if len(words) != 2:
            raise Unreadable(f"unread line: {line}")
    return None


def instanced(line):
    """Subcircuit named by an X line: the last word before the parameters."""
    words = line.split()[1:]
    cut = len(words)
    for index, word in enumerate(words):
        if "=" in word or word.lower() == "params:":
            cut = index - 1 if word.startswith("=") else index
            break
    positional = words[:cut]
    if not positional:
        raise Unreadable(f"no subcircuit in: {line}")
    return positional[-1].lower()


def parse(lines):
    """Top-level lines and subcircuit definitions (name to a list of bodies) of a netlist file.

    Every line is a (whole text, text without comments) pair, as logical_lines gives it.
    """
    top, subcircuits, current = [], {}, None
    for pair in lines:
        words = pair[1].split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise Unreadable(f"unread subcircuit line: {pair[0]}")
            current = [pair]
            continue
        if current is not None:
            current.append(pair)
            if head == ".ends":
                subcircuits.setdefault(current[0][1].split()[1].lower(), []).append(current)
                current = None
            continue
        top.append(pair)
    if current is not None:
        raise Unreadable("a subcircuit has no .ends")
    return top, subcircuits


def deck_parts(text):
    """The deck's title, its netlist lines and its .control block's lines."""
    lines = text.splitlines()
    if not lines:
        raise Unreadable("an empty deck")
    netlist, control, inside = [], [], False
    for line in lines[1:]:
        head = line.strip().split()[0].lower() if line.strip() else ""
        if head == ".control":
            inside = True
        elif head == ".endc":
            inside = False
        elif inside:
            control.append(line)
        else:
            netlist.append(line)
    return lines[0], "\n".join(netlist), control


def read_netlists(deck_path, netlist):
    """Each file that the deck reads, first met first, with its top-level lines and subcircuits."""
    deck_path = Path(deck_path)
    files, pending = {}, [(deck_path, netlist)]
    while pending:
        path, text = pending.pop(0)
        if path in files:
            continue
        if text is None:
            try:
                text = path.read_bytes().decode("latin-1")   # the kit's files are not all UTF-8
            except OSError as error:
                raise Unreadable(f"{path} cannot be read") from error
        lines = logical_lines(text)
        for _, line in lines:
            target = reference(line)
            if target is None:
                continue
            resolved = Path(target) if Path(target).is_absolute() else path.parent / target
            if not resolved.is_file():
                raise Unreadable(f"{path}: {target} is not beside the file that includes it")
            pending.append((resolved.resolve(), None))
        files[path] = parse(lines)
    return files


def control_block(lines):
    """Commands of the deck's .control block, and the files that it writes."""
    commands, outputs = [], []
    for line in lines:
        words = line.strip().split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head not in CONTROL:
            raise Unreadable(f"control command not known here: {line.strip()}")
        if head not in ("if", "while", "let", "else", "end") and ">" in line:
            raise Unreadable(f"redirection: {line.strip()}")
        if head in WRITERS:
            if len(words) < 2 or "/" in words[1] or "$" in words[1] or "." not in words[1]:
                raise Unreadable(f"written file not read here: {line.strip()}")
            outputs.append(words[1])
        commands.append(line.strip())
    return commands, outputs


# THE KEY

def start_files(folder):
    """ngspice's start-up files as it finds them, without their sourcepath lines, and what they load."""
    found = shutil.which("ngspice")
    if not found:
        raise Unreadable("ngspice is not on the path")
    binary = Path(found).resolve()
    scripts = Path(os.environ["SPICE_SCRIPTS"]) if os.environ.get("SPICE_SCRIPTS") else \
        binary.parent.parent / "share" / "ngspice" / "scripts"
    if not (scripts / "spinit").is_file():
        raise Unreadable(f"no spinit in {scripts}")
    text = [f"program {file_digest(binary)}"]
    for path in (scripts / "spinit", Path(folder) / ".spiceinit",
                 Path(os.environ.get("HOME") or "/nonexistent") / ".spiceinit"):
        if not path.is_file():
            continue
        for line in path.read_text().splitlines():
            words = line.split()
            if words[:2] == ["setcs", "sourcepath"]:
                continue
            if words and words[0] in ("osdi", "codemodel"):
                if len(words) != 2 or not Path(words[1]).is_absolute():
                    raise Unreadable(f"{path}: unread line: {line}")
                line = f"{words[0]} {file_digest(words[1]) if Path(words[1]).is_file() else 'missing'}"
            text.append(line)
        text.append("--")
    return text


def deck_key(deck_path):
    """Hash of all that ngspice reads for the deck, and the files that its control block writes."""
    deck_path = Path(deck_path).resolve()
    title, netlist, control = deck_parts(deck_path.read_text())
    commands, outputs = control_block(control)
    files = read_netlists(deck_path, netlist)
    defined = {}
    for _, subcircuits in files.values():
        for name, bodies in subcircuits.items():
            defined.setdefault(name, []).extend(bodies)
    reached, queue = set(), []
    for top, _ in files.values():
        queue += [instanced(line) for _, line in top if line[0] in "xX"]
    while queue:
        name = queue.pop()
        if name in reached:
            continue
        if name not in defined:
            raise Unreadable(f"an instance names {name}, which no file read here defines")
        reached.add(name)
        for body in defined[name]:
            queue += [instanced(line) for _, line in body[1:] if line[0] in "xX"]
    parts = [*start_files(deck_path.parent),
             *(f"env {name}={os.environ.get(name, '')}" for name in ENVIRONMENT), title]
    # Each file's lines stand in the order first met, and an include names its file by that order, so a
    # path that differs between two runs does not enter the key while what ngspice reads does.
    order = {path: number for number, path in enumerate(files)}
    for path, (top, _) in files.items():
        for whole, line in top:
            target = reference(line)
            if target is not None:
                resolved = (Path(target) if Path(target).is_absolute() else path.parent / target).resolve()
                words = line.split()
                whole = " ".join([words[0], f"file {order[resolved]}", *words[2:]])
            parts.append(whole)
        parts.append("--")
    parts += commands
    for name in sorted(reached):
        for body in defined[name]:
            parts += [whole for whole, _ in body] + ["--"]
    return digest("\n".join(parts)), outputs


# THE INDEX

def own_index(folder):
    """Index of the sign-off run that a bench's run folder (RUN/spec/BENCH/CORNER) belongs to, or None."""
    folder = Path(folder).resolve()
    if len(folder.parents) < 3 or folder.parents[1].name != "spec":
        return None
    return folder.parents[2] / INDEX


def indexes(folder):
    """This run's index and those of the runs whose folders hold its own, nearest first."""
    return [parent / INDEX for parent in Path(folder).resolve().parents if (parent / INDEX).is_dir()]


def take(deck_path, name):
    """Copy an earlier identical run's results beside the deck; returns (its deck, its CPU seconds) or None."""
    folder = Path(deck_path).resolve().parent
    if own_index(folder) is None:
        return None
    try:
        key, outputs = deck_key(deck_path)
    except Unreadable:
        return None
    for index in indexes(folder):
        entry_path = index / f"{key}.json"
        if not entry_path.is_file():
            continue
        entry = json.loads(entry_path.read_text())
        if sorted(entry["outputs"]) != sorted(outputs):
            continue
        source = Path(entry["folder"])
        wanted = {f"{name}.log": (f"{entry['deck']}.log", entry["log"]),
                  f"{name}.err": (f"{entry['deck']}.err", entry["err"]),
                  **{file: (file, value) for file, value in entry["outputs"].items()}}
        contents = {}
        for file, (origin, value) in wanted.items():
            try:
                data = (source / origin).read_bytes()
            except OSError:
                break
            if digest(data) != value:
                break
            contents[file] = data
        else:
            for file, data in contents.items():
                temporary = folder / f".{file}.{os.getpid()}.reused"
                temporary.write_bytes(data)
                os.replace(temporary, folder / file)
            return source / f"{entry['deck']}.sp", float(entry["cpu_s"])
    return None


def keep(deck_path, name, cpu, started, ended):
    """Record a deck that ran clean, with the hashes of its log, error file and outputs.

    started and ended bound the run in the clock of the files' times (ns): an output that something
    else wrote after the run ended is not kept.
    """
    folder = Path(deck_path).resolve().parent
    index = own_index(folder)
    if index is None:
        return
    try:
        key, outputs = deck_key(deck_path)
        if not all(started <= (folder / file).stat().st_mtime_ns <= ended for file in outputs):
            return
        files = {file: digest((folder / file).read_bytes()) for file in outputs}
        entry = {"deck": name, "folder": str(folder), "cpu_s": cpu,
                 "log": digest((folder / f"{name}.log").read_bytes()),
                 "err": digest((folder / f"{name}.err").read_bytes()), "outputs": files}
    except (Unreadable, OSError):
        return
    index.mkdir(exist_ok=True)
    temporary = index / f".{key}.{os.getpid()}.{name}.tmp"
    temporary.write_text(json.dumps(entry) + "\n")
    os.replace(temporary, index / f"{key}.json")
