"""Post script of the edges bench: codes either side of the major transitions and the
comparator input at every strobe."""

import sys

from thusar import dc8

if __name__ == "__main__":
    sys.exit(dc8.main(["edges"] + sys.argv[1:]))
