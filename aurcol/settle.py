"""Output buffer settling from the settle bench's step response."""

import sys

from aurcol.stability import settle_main

if __name__ == "__main__":
    sys.exit(settle_main(sys.argv[1:]))
