"""Writes cells/cal_mux.sch."""

import sys

from sch import Sheet

s = Sheet(2.5)
s.ports(['rg', 'refg', 'rd', 'refd', 'sel', 'swap', 'inp', 'inn', 'vdd', 'vss'], -700, -600)

# reference series resistors
s.rppd('RG', -400, -450, 'refg', 'refg_r', '2e-6', '1.27e-6', 'vss')
s.rppd('RD', -400, -330, 'refd', 'refd_r', '2e-6', '1.27e-6', 'vss')
s.text('200 ohm, matches the replica\nsource impedance', -400, -540)

# local inverters
s.pmos('MIP[1:0]', -400, -180, 'sel_n,swap_n', 'sel,swap', 'vdd', 'vdd', '1u', '0.13u')
s.nmos('MIN[1:0]', -400, -80, 'sel_n,swap_n', 'sel,swap', 'vss', 'vss', '0.5u', '0.13u')

# select: gate pair when sel = 0, drain pair when sel = 1
s.nmos('MSN[3:0]', 0, -450, 'rd,rg,refd_r,refg_r', 'sel,sel_n,sel,sel_n', 'replica,replica,reference,reference', 'vss', '10u', '1u', 4)
s.pmos('MSP[3:0]', 0, -300, 'replica,replica,reference,reference', 'sel_n,sel,sel_n,sel', 'rd,rg,refd_r,refg_r', 'vdd', '10u', '1u', 4)

# swap: replica to inp when swap = 0, to inn when swap = 1
s.nmos('MWN[3:0]', 300, -450, 'replica,reference,reference,replica', 'swap_n,swap_n,swap,swap', 'inp,inn,inp,inn', 'vss', '10u', '1u', 4)
s.pmos('MWP[3:0]', 300, -300, 'inp,inn,inp,inn', 'swap,swap,swap_n,swap_n', 'replica,reference,reference,replica', 'vdd', '10u', '1u', 4)
s.text('L = 1u for low injection and leakage and a lower\nthreshold. Two in series are 7.6 kohm at 0.70 V\nat ss_cold, still settled well inside 10 ns.', 0, -620)

s.text('wire estimates', 600, -500)
s.capa('CW1', 600, -400, 'inp', 'vss', '10f')
s.capa('CW2', 700, -400, 'inn', 'vss', '10f')
s.capa('CW3', 800, -400, 'replica', 'vss', '5f')
s.capa('CW4', 900, -400, 'reference', 'vss', '5f')

s.write(sys.argv[1], __file__)
