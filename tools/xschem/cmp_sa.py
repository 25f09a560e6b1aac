"""Writes cells/cmp_sa.sch."""

import sys

from sch import Sheet

s = Sheet(2.2)
s.ports(['inp', 'inn', 'clk', 'en', 'outp', 'outn', 'vdd', 'vss'], -900, -700)

# strobe: evaluate while clk low and en high
s.pmos('MEP', -600, -400, 'en_n', 'en', 'vdd', 'vdd', '1u', '0.13u')
s.nmos('MEN', -600, -300, 'en_n', 'en', 'vss', 'vss', '0.5u', '0.13u')
s.pmos('MSP1', -400, -450, 'strobe_mid', 'clk', 'vdd', 'vdd', '4u', '0.13u', 2)
s.pmos('MSP2', -400, -350, 'strobe', 'en_n', 'strobe_mid', 'vdd', '4u', '0.13u', 2)
s.nmos('MSN1', -250, -250, 'strobe', 'clk', 'vss', 'vss', '1u', '0.13u')
s.nmos('MSN2', -100, -250, 'strobe', 'en_n', 'vss', 'vss', '1u', '0.13u')
s.text('strobe = NOR(clk, en_n)', -600, -520)

# input pair and tail
s.nmos('M1', 100, -300, 'dp', 'inp', 'tail', 'vss', '16u', '1.5u', 4)
s.nmos('M2', 350, -300, 'dn', 'inn', 'tail', 'vss', '16u', '1.5u', 4)
s.nmos('M0', 225, -180, 'tail', 'strobe', 'vss', 'vss', '2u', '1u')
s.text('input pair 24 um2 each,\nsigma 1.1 mV from the kit Avt', 60, -120)
s.text('tail kept weak so the pair stays near\nweak inversion and has gain before the latch', 300, -140)

# latch
s.nmos('M3', 100, -480, 'set_n', 'reset_n', 'dp', 'vss', '20u', '1u', 4)
s.nmos('M4', 350, -480, 'reset_n', 'set_n', 'dn', 'vss', '20u', '1u', 4)
s.pmos('M5', 100, -620, 'set_n', 'reset_n', 'vdd', 'vdd', '16u', '0.5u', 4)
s.pmos('M6', 350, -620, 'reset_n', 'set_n', 'vdd', 'vdd', '16u', '0.5u', 4)
s.text('latch NMOS 20u x 1u, the largest that\nstill decides in time. It sets most of\nthe offset when the inputs sit near VDD.', 400, -560)

# precharge
s.pmos('M7', 600, -700, 'set_n', 'strobe', 'vdd', 'vdd', '1u', '0.13u')
s.pmos('M8', 750, -700, 'reset_n', 'strobe', 'vdd', 'vdd', '1u', '0.13u')
s.pmos('M9', 600, -400, 'dp', 'strobe', 'vdd', 'vdd', '1u', '0.13u')
s.pmos('M10', 750, -400, 'dn', 'strobe', 'vdd', 'vdd', '1u', '0.13u')
s.text('precharge', 600, -780)

# buffers, two per side
s.pmos('MBP1', 1000, -650, 'set', 'set_n', 'vdd', 'vdd', '1u', '0.13u')
s.nmos('MBN1', 1000, -550, 'set', 'set_n', 'vss', 'vss', '0.5u', '0.13u')
s.pmos('MBP2', 1150, -650, 'set_b', 'set', 'vdd', 'vdd', '1u', '0.13u')
s.nmos('MBN2', 1150, -550, 'set_b', 'set', 'vss', 'vss', '0.5u', '0.13u')
s.pmos('MBP3', 1000, -400, 'reset', 'reset_n', 'vdd', 'vdd', '1u', '0.13u')
s.nmos('MBN3', 1000, -300, 'reset', 'reset_n', 'vss', 'vss', '0.5u', '0.13u')
s.pmos('MBP4', 1150, -400, 'reset_b', 'reset', 'vdd', 'vdd', '1u', '0.13u')
s.nmos('MBN4', 1150, -300, 'reset_b', 'reset', 'vss', 'vss', '0.5u', '0.13u')
s.text('Two inverters per side keep the latch\nstate off the StrongARM nodes. The NAND\ninputs alone left a memory of the last decision.', 1000, -780)

# NAND set-reset latch
s.pmos('MLP1', 1400, -650, 'outp', 'set_b', 'vdd', 'vdd', '1u', '0.13u')
s.pmos('MLP2', 1550, -650, 'outp', 'outn', 'vdd', 'vdd', '1u', '0.13u')
s.nmos('MLN1', 1400, -550, 'outp', 'set_b', 'latch_p', 'vss', '1u', '0.13u')
s.nmos('MLN2', 1400, -450, 'latch_p', 'outn', 'vss', 'vss', '1u', '0.13u')
s.pmos('MLP3', 1400, -300, 'outn', 'reset_b', 'vdd', 'vdd', '1u', '0.13u')
s.pmos('MLP4', 1550, -300, 'outn', 'outp', 'vdd', 'vdd', '1u', '0.13u')
s.nmos('MLN3', 1400, -200, 'outn', 'reset_b', 'latch_n', 'vss', '1u', '0.13u')
s.nmos('MLN4', 1400, -100, 'latch_n', 'outp', 'vss', 'vss', '1u', '0.13u')
s.text('NAND set-reset latch', 1400, -760)

s.text('wire estimates', -600, 0)
s.capa('CW1', -600, 100, 'dp', 'vss', '3f')
s.capa('CW2', -500, 100, 'dn', 'vss', '3f')
s.capa('CW3', -400, 100, 'set_n', 'vss', '3f')
s.capa('CW4', -300, 100, 'reset_n', 'vss', '3f')
s.capa('CW5', -200, 100, 'strobe', 'vss', '5f')

s.write(sys.argv[1], __file__)
