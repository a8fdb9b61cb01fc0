import csv
import math
import os

PARTS = {"coarse": 16, "step": 8, "fine": 17, "half": 2}
FALLING = {"fall_" + part: count for part, count in PARTS.items()}

# half has no row at index 0; that code is coarse,0
FIRST_INDEX = {"half": 1, "fall_half": 1}

STEP_CODES = 32
X_TOP = 256
MEM_LINES = 16 * 8 * 17 * 2
MEM_LIMIT = (1 << 20) - 1


class TableError(ValueError):
    pass


# A partial table, as bench loop measures it, holds coarse rows 0 to some C of at
# least 4 (U needs row 4) and steps 0 and 1, which serve every L below (C + 1)·U.
PARTIAL_TOPS = {"coarse": 4, "step": 1, "fine": 16, "half": 1}


class SegmentTable:
    def __init__(self, rows, corner="", source="", partial=False):
        self.corner = corner
        self.source = source
        self.partial = partial
        tops = {}
        for part, count in PARTS.items():
            first = FIRST_INDEX.get(part, 0)
            top = count - 1
            if partial:
                top = first - 1
                while (part, top + 1) in rows:
                    top += 1
                if top < PARTIAL_TOPS[part]:
                    raise TableError(f"{source}: a partial table needs rows {part},{first} "
                                     f"to {part},{PARTIAL_TOPS[part]}")
            for index in range(first, top + 1):
                if (part, index) not in rows:
                    raise TableError(f"{source}: no row {part},{index}")
            tops[part] = top
        self.coarse_top = tops["coarse"]
        self.step_top = tops["step"]
        self.coarse = [rows.get(("coarse", c)) for c in range(16)]
        self.step = [rows.get(("step", k)) for k in range(8)]
        self.fine = [rows["fine", f] for f in range(17)]
        self.half = rows["half", 1]
        self.falling = {key: value for key, value in rows.items() if key[0] in FALLING}

    def covers(self, coarse, step, loads, half):
        return coarse <= self.coarse_top and step <= self.step_top

    @property
    def tmin(self):
        return self.coarse[0]

    def raw(self, coarse, step, loads, half):
        if not self.covers(coarse, step, loads, half):
            raise TableError(f"{self.source}: code C {coarse} step {step} lies outside the measured "
                             f"part of the table (coarse to {self.coarse_top}, step to {self.step_top})")
        base = self.coarse[0]
        return (self.coarse[coarse] + (self.step[step] - base) + (self.fine[loads] - base)
                + half * (self.half - base))

    def delay(self, linear, radix):
        return self.raw(*raw_code(linear, radix))

    def rows(self):
        yield from (("coarse", c, value) for c, value in enumerate(self.coarse) if value is not None)
        yield from (("step", k, value) for k, value in enumerate(self.step) if value is not None)
        yield from (("fine", f, value) for f, value in enumerate(self.fine))
        yield ("half", 1, self.half)
        yield from ((part, index, value) for (part, index), value in sorted(self.falling.items()))


def split(linear, radix):
    if linear < 0 or radix < 1:
        raise ValueError(f"L = {linear} and U = {radix} must be at least 0 and 1")
    coarse = min(linear // radix, 15)
    x = linear - coarse * radix
    if x > X_TOP:
        raise ValueError(f"L = {linear} lies past the top of the line with U = {radix}")
    return coarse, x


def segment_code(coarse, x):
    if not 0 <= coarse <= 15 or not 0 <= x <= X_TOP:
        raise ValueError(f"C = {coarse}, x = {x} lies outside 0..15, 0..{X_TOP}")
    if x == X_TOP:
        return coarse, 7, 16, 0
    return coarse, x // STEP_CODES, (x % STEP_CODES) // 2, x % 2


def raw_code(linear, radix):
    return segment_code(*split(linear, radix))


def top_code(radix):
    return 15 * radix + X_TOP


def read(path, partial=False):
    corner = ""
    rows = {}
    header = None
    with open(path, newline="") as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            if text.startswith("#"):
                if text.startswith("# kiel-strobe segment table, corner "):
                    corner = text.split("corner ", 1)[1].split(",")[0].strip()
                continue
            fields = [field.strip() for field in next(csv.reader([text]))]
            if header is None:
                if fields != ["part", "index", "delay_ps"]:
                    raise TableError(f"{path}:{number}: header part,index,delay_ps expected, not {text}")
                header = fields
                continue
            if len(fields) != 3:
                raise TableError(f"{path}:{number}: three fields expected: {text}")
            part, index_text, value_text = fields
            count = PARTS.get(part) or FALLING.get(part)
            if count is None:
                raise TableError(f"{path}:{number}: unknown part {part}")
            try:
                index = int(index_text)
                value = float(value_text)
            except ValueError:
                raise TableError(f"{path}:{number}: unparsed row: {text}") from None
            if not FIRST_INDEX.get(part, 0) <= index < count:
                raise TableError(f"{path}:{number}: index {index} outside the part {part}")
            if not math.isfinite(value) or value <= 0:
                raise TableError(f"{path}:{number}: delay {value_text} is not a positive number")
            if (part, index) in rows:
                raise TableError(f"{path}:{number}: duplicate row {part},{index}")
            rows[part, index] = value
    if header is None:
        raise TableError(f"{path}: no header line")
    return SegmentTable(rows, corner, str(path), partial)


# The committed tables of every corner ship with the package as ks_model/segment_tables.
# Run in place from model/, the package reads them from model/tables.
HERE = os.path.dirname(os.path.abspath(__file__))
PACKAGED_FOLDERS = (os.path.join(HERE, "segment_tables"), os.path.join(os.path.dirname(HERE), "tables"))
PULSES = ("156", "312")


def corner_folder(folder=None):
    if folder:
        return folder
    for candidate in PACKAGED_FOLDERS:
        if os.path.isdir(candidate):
            return candidate
    raise TableError("no segment tables are installed with ks_model; give --tables DIR or --table")


def corner_paths(corner, folder=None):
    folder = corner_folder(folder)
    return tuple(os.path.join(folder, f"{corner}_{pulse}.csv") for pulse in PULSES)


# a corner's tables at the 156.25 and 312.5 ps pulses, each holding that corner's name
def read_corner(corner, folder=None):
    read_back = []
    for path in corner_paths(corner, folder):
        table = read(path)
        if table.corner != corner:
            raise TableError(f"{path}: a table of corner {table.corner or 'none'}, not {corner}")
        read_back.append(table)
    return tuple(read_back)


def source_line(path):
    with open(path) as handle:
        first = handle.readline().strip()
    return first.lstrip("#").strip() if first.startswith("#") else ""


def write(table, path, comment=None):
    with open(path, "w") as handle:
        handle.write(f"# kiel-strobe segment table, corner {table.corner or 'none'}, "
                     f"{comment or 'written by ks_model'}\n")
        handle.write("part,index,delay_ps\n")
        for part, index, value in table.rows():
            handle.write(f"{part},{index},{value:.3f}\n")


# $readmemh plant memory, one segment's delay in fs at ((C*8 + k)*17 + f)*2 + h; a
# code outside a partial table is written as 0, which the behavioural line refuses
def write_mem(table, path):
    lines = []
    for coarse in range(16):
        for step in range(8):
            for loads in range(17):
                for half in range(2):
                    if not table.covers(coarse, step, loads, half):
                        lines.append("00000\n")
                        continue
                    femto = round(table.raw(coarse, step, loads, half) * 1000)
                    if not 0 < femto <= MEM_LIMIT:
                        raise TableError(f"delay {femto} fs at code {coarse} {step} {loads} {half} "
                                         "does not fit 20 bits")
                    lines.append(f"{femto:05x}\n")
    with open(path, "w") as handle:
        handle.writelines(lines)
    return len(lines)


def read_mem(path):
    with open(path) as handle:
        words = [line.strip() for line in handle if line.strip()]
    if len(words) != MEM_LINES:
        raise TableError(f"{path}: {MEM_LINES} lines expected, not {len(words)}")
    return [int(word, 16) for word in words]


def synth(tmin, unit, step, fine, half=None, cell_errors=(0, 0, 0, 0), coarse_errors=None,
          step_errors=None, corner="synthetic"):
    half = fine / 2 if half is None else half
    if len(cell_errors) != 4:
        raise ValueError("four cell errors expected, for the 1, 2, 4 and 8 unit cells")
    coarse_errors = coarse_errors or [0.0] * 16
    if len(coarse_errors) != 16:
        raise ValueError("sixteen coarse errors expected, one for each code")
    step_errors = step_errors or [0.0] * 7
    if len(step_errors) != 7:
        raise ValueError("seven step errors expected, one for each step cell")
    rows = {}
    for c in range(16):
        cells = sum(((1 << bit) * unit + cell_errors[bit]) for bit in range(4) if c >> bit & 1)
        rows["coarse", c] = tmin + cells + coarse_errors[c]
    base = rows["coarse", 0]
    total = 0.0
    rows["step", 0] = base
    for k in range(1, 8):
        total += step + step_errors[k - 1]
        rows["step", k] = base + total
    for f in range(17):
        rows["fine", f] = base + f * fine
    rows["half", 1] = base + half
    for key, value in rows.items():
        if value <= 0:
            raise ValueError(f"synthetic delay {value} ps at {key} is not positive")
    return SegmentTable(rows, corner, "synth")
