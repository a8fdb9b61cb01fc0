#!/usr/bin/env python3

import sys

PARTS = {"coarse": range(16), "step": range(8), "fine": range(17), "half": range(1, 2)}


def read_table(path):
    table = {}
    with open(path) as handle:
        lines = [line.strip() for line in handle]
    rows = [line for line in lines if line and not line.startswith("#")]
    if not rows or rows[0] != "part,index,delay_ps":
        raise ValueError(f"{path}: the header line part,index,delay_ps is missing")
    for row in rows[1:]:
        fields = row.split(",")
        if len(fields) != 3:
            raise ValueError(f"{path}: cannot read the row '{row}'")
        part, index, delay = fields[0], int(fields[1]), float(fields[2])
        if part.startswith("fall_"):
            continue
        if part not in PARTS or index not in PARTS[part]:
            raise ValueError(f"{path}: unknown row '{row}'")
        if (part, index) in table:
            raise ValueError(f"{path}: duplicate row '{row}'")
        if not 0.0 < delay < 1000.0:
            raise ValueError(f"{path}: delay out of range in '{row}'")
        table[(part, index)] = delay
    for part, indices in PARTS.items():
        for index in indices:
            if (part, index) not in table:
                raise ValueError(f"{path}: the row {part},{index} is missing")
    return table


def write_mem(table, path):
    base = table[("coarse", 0)]
    with open(path, "w") as handle:
        for coarse in range(16):
            for step in range(8):
                for loads in range(17):
                    for half in range(2):
                        delay = (table[("coarse", coarse)] + table[("step", step)] - base
                                 + table[("fine", loads)] - base
                                 + half * (table[("half", 1)] - base))
                        handle.write(f"{round(delay * 1000.0):05x}\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: mem.py TABLE.csv OUT.mem")
    try:
        write_mem(read_table(sys.argv[1]), sys.argv[2])
    except (OSError, ValueError) as error:
        sys.exit(f"mem: {error}")
