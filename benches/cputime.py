"""CPU time of the calling ngspice run"""

import os
import sys


def ancestor(name):
    # walk up from this process to the first one with the given command name
    pid = os.getppid()
    while pid > 1:
        with open(f"/proc/{pid}/stat") as stat:
            text = stat.read()
        command = text[text.index("(") + 1:text.rindex(")")]
        fields = text[text.rindex(")") + 2:].split()
        if command == name:
            return fields
        pid = int(fields[1])
    raise SystemExit(f"cputime: no {name} process above this one")


def main():
    # utime and stime are fields 14 and 15 of the stat line, in clock ticks
    fields = ancestor("ngspice")
    ticks = int(fields[11]) + int(fields[12])
    seconds = ticks / os.sysconf("SC_CLK_TCK")
    with open("cpu.txt", "w") as record:
        record.write(f"{seconds:.2f}\n")
    print(f"ngspice CPU time {seconds:.2f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
