# ------------------------------------------------------------------------------------------------
# run_cpu.py  CPU time of the ngspice run that calls it
# ------------------------------------------------------------------------------------------------
import os
import sys


def ngspice_cpu_s(pid: int, proc: str = "/proc") -> float:
    """User and system time of the nearest ngspice process at or above pid."""
    while pid > 1:
        try:
            text = open(f"{proc}/{pid}/stat").read()
        except OSError as error:
            raise RuntimeError(f"process {pid} cannot be read ({error})") from None
        name = text[text.index("(") + 1:text.rindex(")")]
        fields = text[text.rindex(")") + 2:].split()
        if name.startswith("ngspice"):
            return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        pid = int(fields[1])
    raise RuntimeError("no ngspice process above this one")


if __name__ == "__main__":
    try:
        print(f"run_cpu_s = {ngspice_cpu_s(os.getppid()):.2f}")
    except (RuntimeError, ValueError, IndexError) as error:
        sys.exit(f"run_cpu: {error}")
