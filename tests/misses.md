# Misses

Test cases that fail on the current product stay in the suite and are listed here. A miss does not fail CI.

No case fails at present.
