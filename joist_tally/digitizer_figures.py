import sys

from .bench_post import main

sys.exit(main("digitizer"))
