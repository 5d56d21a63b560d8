"""Types out trim_comparator.sch."""
import sys
from sch import Sch

P = dict(wt='1u', lt='0.13u', wm='80u', lm='0.3u', ngm=16, nunit=8, wx='14.9u', ngx=3, wc='80u', lc='0.13u', ngc=16,
         lrb='4u', wrb='10u', wis='40u', ngis=8, win='8u', lin='0.26u', ngin=2, ccap='17u')
for arg in sys.argv[2:]:
    key, value = arg.split('=')
    P[key] = value
n = int(P['nunit'])

s = Sch('Trim comparator: reference mirror, threshold, StrongARM, SR latch', 'trim_comparator.py')
s.pins(-500, -300, [('iopin', 'IREF'), ('iopin', 'VREP'), ('ipin', 'EN'), ('ipin', 'CLK'),
                    ('opin', 'OUT'), ('iopin', 'VDD'), ('iopin', 'VSS')])

# reference input branch
s.mos('p', 0, -150, f'MR1[{n-1}:0]', 'NA', 'NG', 'VDD', 'VDD', P['wm'], P['lm'], ng=P['ngm'],
      note='eight units of 80u/0.3u: Vov near 0.1 V leaves 0.35 V of headroom, 190 um2 a side for the ratio')
s.mos('p', 0, 100, f'MR2[{n-1}:0]', 'NG', 'NI', 'NA', 'VDD', P['wc'], P['lc'], ng=P['ngc'],
      note='cascode: input and output mains see the same Vsd')
s.res('rppd', 0, 350, 'RB', 'NG', 'NI', P['wrb'], P['lrb'],
      note='self-bias: 2 mA sets about 0.2 V of Vsd across the mains')
s.mos('p', -300, -150, 'MEP', 'NG', 'EN', 'VDD', 'VDD', '2u', '0.13u',
      note='EN low: mains and cascodes off')
s.mos('n', -300, 350, 'MIS', 'NI', 'EN', 'IREF', 'VSS', P['wis'], '0.13u', ng=P['ngis'],
      note='EN low: the pin is cut off, so whatever holds it draws nothing through RB. 2 mA drops about 90 mV')
s.mos('p', -300, 600, 'MIH', 'NI', 'EN', 'VDD', 'VDD', '1u', '0.13u', note='EN low: cascode gates at VDD')

# reference output branch
s.mos('p', 600, -150, f'MO1[{n-1}:0]', 'NB', 'NG', 'VDD', 'VDD', P['wm'], P['lm'], ng=P['ngm'],
      note='output units, matched to MR1')
s.mos('p', 1000, -150, 'MOX', 'NB', 'NG', 'VDD', 'VDD', P['wx'], P['lm'], ng=P['ngx'],
      note='+1.55%: half a DAC step of offset, sized up 0.8% for the cascode Vds error')
s.mos('p', 600, 100, f'MO2[{n-1}:0]', 'VREP', 'NI', 'NB', 'VDD', P['wc'], P['lc'], ng=P['ngc'],
      note='cascode: tens of kohm at VREP')
s.mos('n', 600, 350, 'MPD', 'VREP', 'ENB', 'VSS', 'VSS', '1u', '0.13u',
      note='holds VREP low outside test mode')

# threshold divider
for k in range(7):
    top = 'VDD' if k == 0 else f'NT{k}'
    bottom = 'VTH' if k == 6 else f'NT{k + 1}'
    s.res('rppd', 1500 + 150 * k, -150, f'RT{k}', top, bottom, '1u', '9.35u',
          note='seven of 24 units in series: 0.85 V at 1.2 V' if k == 0 else None)
for k in range(17):
    top = 'VTH' if k == 0 else f'ND{k}'
    bottom = 'NDIV' if k == 16 else f'ND{k + 1}'
    s.res('rppd', 1500 + 150 * k, 100, f'RD{k}', top, bottom, '1u', '9.35u',
          note='seventeen units, 20 uA in all' if k == 0 else None)
s.mos('n', 1500, 350, 'MDS', 'NDIV', 'EN', 'VSS', 'VSS', '2u', '0.13u',
      note='divider off with EN low')
s.cap(1500, 600, 'CTH', 'VTH', 'VSS', P['ccap'], P['ccap'],
      note='matches the VREP node, so kickback is common mode')
s.mos('p', 1900, 600, 'MEI', 'ENB', 'EN', 'VDD', 'VDD', '1u', '0.13u')
s.mos('n', 1900, 800, 'MEJ', 'ENB', 'EN', 'VSS', 'VSS', '0.5u', '0.13u')

# StrongARM
x = 4500
s.mos('p', x, -150, 'MRA', 'OP', 'CLK', 'VDD', 'VDD', '1u', '0.13u', note='reset')
s.mos('p', x + 300, -150, 'MLA', 'OP', 'ON', 'VDD', 'VDD', '2u', '0.13u', note='latch PMOS')
s.mos('p', x + 600, -150, 'MLB', 'ON', 'OP', 'VDD', 'VDD', '2u', '0.13u')
s.mos('p', x + 900, -150, 'MRB', 'ON', 'CLK', 'VDD', 'VDD', '1u', '0.13u', note='reset')
s.mos('n', x + 300, 100, 'MNA', 'OP', 'ON', 'XP', 'VSS', '2u', '0.13u', note='latch NMOS')
s.mos('n', x + 600, 100, 'MNB', 'ON', 'OP', 'XN', 'VSS', '2u', '0.13u')
s.mos('p', x, 100, 'MRC', 'XP', 'CLK', 'VDD', 'VDD', '1u', '0.13u', note='reset')
s.mos('p', x + 900, 100, 'MRD', 'XN', 'CLK', 'VDD', 'VDD', '1u', '0.13u', note='reset')
s.mos('n', x + 300, 350, 'MIA', 'XP', 'VREP', 'TAIL', 'VSS', P['win'], P['lin'], ng=P['ngin'],
      note='input pair: 2 um2 each for the offset')
s.mos('n', x + 600, 350, 'MIB', 'XN', 'VTH', 'TAIL', 'VSS', P['win'], P['lin'], ng=P['ngin'])
s.mos('n', x + 450, 600, 'MTL', 'TAIL', 'CLK', 'VSS', 'VSS', P['wt'], P['lt'],
      note='tail: on while CLK is high')

# output inverters
x = 5900
s.mos('p', x, -150, 'MBA', 'SET', 'OP', 'VDD', 'VDD', '1u', '0.13u',
      note='equal loads on OP and ON, whatever the latch state')
s.mos('n', x, 100, 'MBB', 'SET', 'OP', 'VSS', 'VSS', '0.5u', '0.13u')
s.mos('p', x + 300, -150, 'MBC', 'RST', 'ON', 'VDD', 'VDD', '1u', '0.13u')
s.mos('n', x + 300, 100, 'MBD', 'RST', 'ON', 'VSS', 'VSS', '0.5u', '0.13u')

# SR latch
x = 6600
s.mos('p', x, -150, 'MSA', 'NQA', 'RST', 'VDD', 'VDD', '2u', '0.13u')
s.mos('p', x, 100, 'MSB', 'Q', 'QB', 'NQA', 'VDD', '2u', '0.13u', note='NOR: RST clears Q')
s.mos('n', x + 300, 350, 'MSC', 'Q', 'RST', 'VSS', 'VSS', '0.5u', '0.13u')
s.mos('n', x, 350, 'MSD', 'Q', 'QB', 'VSS', 'VSS', '0.5u', '0.13u')
s.mos('p', x + 700, -150, 'MSE', 'NQB', 'SET', 'VDD', 'VDD', '2u', '0.13u')
s.mos('p', x + 700, 100, 'MSF', 'QB', 'Q', 'NQB', 'VDD', '2u', '0.13u', note='NOR: SET clears QB')
s.mos('n', x + 1000, 350, 'MSG', 'QB', 'SET', 'VSS', 'VSS', '0.5u', '0.13u')
s.mos('n', x + 700, 350, 'MSH', 'QB', 'Q', 'VSS', 'VSS', '0.5u', '0.13u')
s.mos('p', x + 1400, -150, 'MOA', 'OUT', 'QB', 'VDD', 'VDD', '2u', '0.13u', note='output driver')
s.mos('n', x + 1400, 100, 'MOB', 'OUT', 'QB', 'VSS', 'VSS', '1u', '0.13u')

s.write(sys.argv[1])
