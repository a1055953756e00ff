"""KR_CHAR_JOBS=N limits the ngspice processes the tests run at once (default: the number
of CPUs), e.g. on a shared machine."""
import os

from keeperroute.char import spice

if os.environ.get("KR_CHAR_JOBS"):
    spice.set_jobs(int(os.environ["KR_CHAR_JOBS"]))
