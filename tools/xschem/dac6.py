"""Writes cells/dac6.sch, the drain DAC, or with --low cells/dac6n.sch, the gate DAC."""

import sys

from sch import Sheet

low = '--low' in sys.argv[2:]
s = Sheet(2.5)
s.ports(['code0', 'code1', 'code2', 'code3', 'code4', 'code5', 'out', 'vhi', 'vlo', 'vdd', 'vss'], -900, -1300)

def bits(n, count, true, comp):
    run = 1 << n
    pattern = '%s*%d,%s*%d' % (true, run, comp, run) if run > 1 else '%s,%s' % (true, comp)
    repeat = count // (2 * run)
    return '%d*(%s)' % (repeat, pattern) if repeat > 1 else pattern

# string
if low:
    s.rppd('R[63:0]', -600, -1100, 'vhi,t[63:1]', 't[63:1],vlo', '9e-6', '0.86e-6', 'vss')
    s.text('string unit 32.5 ohm, 9u x 0.86u\nvlo is the high end, fed from VGBS,\nand vhi is ground', -560, -1160)
else:
    s.rppd('R[63:0]', -600, -1100, 'vhi,t[63:1]', 't[63:1],vlo', '9e-6', '0.5e-6', 'vss')
    s.text('string unit 22 ohm, 9u x 0.5u\nfed by a current sink at vlo, so a tap\nsees up to 136 units into 2 pF', -560, -1160)

# tap switches, 16 taps per group
groups = [('3', 't[63:48]'), ('2', 't[47:32]'), ('1', 't[31:16]'), ('0', 't[15:1],vlo')]
for i, (g, taps) in enumerate(groups):
    x = -250 + 260 * i
    if low:
        s.nmos('MTN%s[15:0]' % g, x, -1100, taps, 's[15:0]', 'g[%s]' % g, 'vss', '8u', '0.3u', 2)
    else:
        s.nmos('MTN%s[15:0]' % g, x, -1100, taps, 's[15:0]', 'g[%s]' % g, 'vss', '32u', '0.3u', 8)
        s.pmos('MTP%s[15:0]' % g, x, -960, 'g[%s]' % g, 'sn[15:0]', taps, 'vdd', '40u', '0.3u', 10)
if low:
    s.text('tap switches, NMOS alone, since every\ntap lies under 0.3 V', -250, -1260)
else:
    s.text('tap switches, L = 0.3u has the lowest\nresistance per area at mid-rail (ss_cold),\nwhere every tap lies', -250, -1260)

# group switches
if low:
    s.nmos('MGN[3:0]', 900, -1100, 'g[3:0]', 'h[3:0]', 'out', 'vss', '16u', '0.3u', 4)
else:
    s.nmos('MGN[3:0]', 900, -1100, 'g[3:0]', 'h[3:0]', 'out', 'vss', '50u', '0.3u', 10)
    s.pmos('MGP[3:0]', 900, -960, 'out', 'hn[3:0]', 'g[3:0]', 'vdd', '50u', '0.3u', 10)
    s.text('group switches, 50u is the optimum\nbetween resistance and the charge\nand capacitance they put on out', 940, -1220)


s.cmim('C1', 1400, -1050, 'out', 'vss', '12.9e-6', '12.9e-6')
s.text('out decoupling, 0.25 pF, small so that a code\nstep moves little charge through the string', 1430, -1100)

# code inverters
codes = 'code5,code4,code3,code2,code1,code0'
codes_n = 'code5_n,code4_n,code3_n,code2_n,code1_n,code0_n'
s.pmos('MIP[5:0]', -600, -650, codes_n, codes, 'vdd', 'vdd', '2u', '0.13u')
s.nmos('MIN[5:0]', -600, -550, codes_n, codes, 'vss', 'vss', '1u', '0.13u')

# 4-to-16 decoder for the tap switches
inputs = [bits(n, 16, 'code%d' % n, 'code%d_n' % n) for n in range(4)]
for n in range(4):
    s.pmos('MDP%d[15:0]' % n, -300 + 200 * n, -650, 'sn[15:0]', inputs[n], 'vdd', 'vdd', '2u', '0.13u')
s.nmos('MDN3[15:0]', -300, -500, 'sn[15:0]', inputs[3], 'k3[15:0]', 'vss', '3u', '0.13u')
s.nmos('MDN2[15:0]', -100, -500, 'k3[15:0]', inputs[2], 'k2[15:0]', 'vss', '3u', '0.13u')
s.nmos('MDN1[15:0]', 100, -500, 'k2[15:0]', inputs[1], 'k1[15:0]', 'vss', '3u', '0.13u')
s.nmos('MDN0[15:0]', 300, -500, 'k1[15:0]', inputs[0], 'vss', 'vss', '3u', '0.13u')
s.pmos('MSP[15:0]', 550, -650, 's[15:0]', 'sn[15:0]', 'vdd', 'vdd', '4u', '0.13u')
s.nmos('MSN[15:0]', 550, -500, 's[15:0]', 'sn[15:0]', 'vss', 'vss', '2u', '0.13u')
s.text('tap select, NAND4 and inverter\neach line drives four tap switches', -300, -760)

# 2-to-4 decoder for the group switches
hi = [bits(n, 4, 'code%d' % (n + 4), 'code%d_n' % (n + 4)) for n in range(2)]
s.pmos('MHP4[3:0]', -300, -250, 'hn[3:0]', hi[0], 'vdd', 'vdd', '3u', '0.13u')
s.pmos('MHP5[3:0]', -100, -250, 'hn[3:0]', hi[1], 'vdd', 'vdd', '3u', '0.13u')
s.nmos('MHN5[3:0]', 100, -250, 'hn[3:0]', hi[1], 'm5[3:0]', 'vss', '3u', '0.13u')
s.nmos('MHN4[3:0]', 300, -250, 'm5[3:0]', hi[0], 'vss', 'vss', '3u', '0.13u')
s.pmos('MHIP[3:0]', 550, -300, 'h[3:0]', 'hn[3:0]', 'vdd', 'vdd', '6u', '0.13u')
s.nmos('MHIN[3:0]', 550, -200, 'h[3:0]', 'hn[3:0]', 'vss', 'vss', '3u', '0.13u')
s.text('group select, sized for the 50u\nswitch gates (edges under 1 ns)', -300, -360)

# wire estimates
s.text('wire estimates', 900, -400)
s.capa('CW1', 900, -300, 'out', 'vss', '20f')
s.capa('CW2[3:0]', 1000, -300, 'g[3:0]', 'vss', '10f')
s.capa('CW3', 1100, -300, 'vlo', 'vss', '20f')

s.write(sys.argv[1], __file__)
