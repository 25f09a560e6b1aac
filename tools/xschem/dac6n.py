"""Writes cells/dac6n.sch, the gate DAC, through dac6.py."""

import runpy
import sys

sys.argv.append('--low')
runpy.run_path(sys.argv[0].replace('dac6n.py', 'dac6.py'), run_name='__main__')
