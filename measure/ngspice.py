# Helpers for the command benches that run ngspice themselves
import re

# ngspice's words for a run that went wrong
FAILURES = re.compile(r"\berror\b|aborted|doanalyses|without convergence|timestep too small|transient op"
                      r"|stepping failed|singular", re.IGNORECASE)

