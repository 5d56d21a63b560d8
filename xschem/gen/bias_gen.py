"""Types out bias_gen.sch."""
import sys
from sch import Sch

P = dict(wc='8u', lc='0.5u', lq='2u', wp='4u', lp='1u', wcp='12u', lcp='3u', wn='16u', ln='4u', lr='30.4u',
         wr='2u', wfix='43.38u', ngfix=12, wdac='15.18u', ngdac=3, wunit='4.045u', tail_units=64, lp_units=38, wrs='4.43u', lrs='1.44u')
for arg in sys.argv[2:]:
    key, value = arg.split('=')
    P[key] = value

s = Sch('Constant-gm bias, start-up, 5-bit trim DAC', 'bias_gen.py')
s.pins(-400, -300, [('ipin', f'CODE{i}') for i in (4, 3, 2, 1, 0)] + [('ipin', 'PD'), ('ipin', 'LP')] +
       [('opin', 'VB'), ('opin', 'ITAIL'), ('iopin', 'VDD'), ('iopin', 'VSS')])

# constant-gm core
s.mos('p', 0, -150, 'MP2[7:0]', 'VP', 'VP', 'VDD', 'VDD', P['wcp'], P['lcp'],
      note='eight units: PMOS diode, 3 um long to keep the mirror error under a code')
s.mos('p', 0, 100, 'MP1[7:0]', 'VN', 'VP', 'VDD', 'VDD', P['wcp'], P['lcp'],
      note='eight units: 1:1 mirror into the NMOS diode')
s.mos('n', 0, 350, 'MN1', 'VN', 'VN', 'VSS', 'VSS', P['wn'], P['ln'],
      note='one unit: gm set by R1, 4 um long because its offset against MN2 spent DAC range')
s.mos('n', 0, 475, 'MC2', 'VP', 'VC', 'NC2', 'VSS', P['wc'], P['lc'],
      note='cascode: MN2 drain no longer follows VDD')
s.mos('n', 0, 600, 'MN2[3:0]', 'NC2', 'VN', 'NR', 'VSS', P['wn'], P['ln'],
      note='four units: K=4, so gm of MN1 is about 1/R1')
s.res('rppd', 0, 850, 'R1', 'NR', 'VSS', P['wr'], P['lr'],
      note='rppd like the balun loads: gm R tracks over process, 2 um wide for matching')

# start-up
s.mos('p', 600, -150, 'MS1', 'S', 'VSS', 'VDD', 'VDD', '0.15u', '10u',
      note='weak pull-up, under 1 uA once running')
s.mos('n', 600, 100, 'MS2', 'S', 'VN', 'VSS', 'VSS', '1u', '1u',
      note='senses core current, holds S low')
s.mos('n', 600, 350, 'MS3', 'VP', 'S', 'NS3', 'VSS', '1u', '0.5u',
      note='pulls VP down while the core is off')
s.mos('n', 600, 600, 'MSS', 'NS3', 'PDB', 'VSS', 'VSS', '2u', '0.13u',
      note='opened in power-down: S stays armed against the held VP and draws nothing')

# gate line buffer
s.mos('n', 300, 225, 'MC3', 'VPD', 'VC', 'NC3', 'VSS', P['wc'], P['lc'],
      note='cascode, same reason')
s.mos('n', 300, 350, 'MN3[1:0]', 'NC3', 'VN', 'VSS', 'VSS', P['wn'], P['ln'],
      note='two units: 49 uA into the gate line diode')
s.mos('p', 300, -150, 'MP3[15:0]', 'VPD', 'VPD', 'VDD', 'VDD', P['wp'], P['lp'],
      note='sixteen units: low-impedance gate line outside the core loop, so DAC kicks settle in ns')

# cascode bias
s.mos('p', 900, -150, 'MQ', 'VC', 'VP', 'VDD', 'VDD', P['wcp'], P['lcp'],
      note='one unit of the core mirror feeds the cascode bias stack. On VP, not VPD, so VC '
           'comes up with the core at release and the cascodes never starve')
s.mos('n', 900, 100, 'MQ1', 'VC', 'VC', 'NQS', 'VSS', '1u', P['lq'],
      note='narrow and long: VC sits one Vgs above VN')
s.mos('n', 900, 350, 'MQS', 'NQS', 'PDB', 'NQ', 'VSS', '4u', '0.13u',
      note='opened in power-down, so VC can be held at VDD')
s.mos('n', 900, 600, 'MQ0', 'NQ', 'NQ', 'VSS', 'VSS', '4u', '1u',
      note='kept at 4u/1u: it only sets the cascode bias')

# balun tail reference
# The steered units stay on in low power and go to a dump diode, so VPD's load never changes
unit = float(P['wunit'].rstrip('u'))
kept = int(P['lp_units'])
steered = int(P['tail_units']) - kept


def tail_units(x, name, drain, count, note):
    groups, singles = divmod(count, 4)
    if groups:
        s.mos('p', x, -150, f'{name}[{groups - 1}:0]', drain, 'VPD', 'VDD', 'VDD', f'{4 * unit:g}u', P['lp'], ng=4,
              note=note)
    if singles:
        s.mos('p', x + 250, -150, f'{name}1', drain, 'VPD', 'VDD', 'VDD', f'{singles * unit:g}u', P['lp'], ng=singles)


tail_units(1200, 'MTF', 'DTF', kept, f'{kept} of {kept + steered} units of 3.1 uA: ITAIL in both modes')
s.mos('p', 1200, 100, 'MTWF', 'ITAIL', 'VSS', 'DTF', 'VDD', f'{kept // 2}u', '0.13u', ng=kept // 2,
      note='always on: the same drop as the steering switches')
tail_units(1700, 'MTS', 'DTS', steered, f'{steered} units steered away in low power')
s.mos('p', 1700, 100, 'MTW', 'ITAIL', 'LP', 'DTS', 'VDD', f'{steered // 2}u', '0.13u', ng=steered // 2,
      note='into ITAIL while LP is low')
s.mos('p', 1700, 350, 'MTX', 'VTD', 'LPB', 'DTS', 'VDD', f'{steered // 2}u', '0.13u', ng=steered // 2,
      note='into the dump diode while LP is high')
s.mos('n', 1700, 600, 'MTD', 'VTD', 'VTD', 'VSS', 'VSS', f'{8 * steered / 64:g}u', '0.3u', ng=2,
      note="M7's density: the steered units see ITAIL's drain voltage in both modes")

# DAC current cells
cells = [('MD0', 0), ('MD1[1:0]', 1), ('MD2[3:0]', 2), ('MD3[7:0]', 3), ('MD4[15:0]', 4)]
for i, (name, bit) in enumerate(cells):
    x = 2300 + 500 * i
    s.mos('p', x, -150, name, f'DS{bit}', 'VPD', 'VDD', 'VDD', P['wdac'], P['lp'], ng=P['ngdac'],
          note=f'{1 << bit} unit{"s" if bit else ""} of 3.1% of I_nom, one finger for each bias finger')
    w = 6 * (1 << bit)
    s.mos('p', x, 100, f'MW{bit}', 'VB', f'CB{bit}', f'DS{bit}', 'VDD', f'{w}u', '0.13u', ng=3 << bit,
          note='switch, scaled with the cell')
    s.mos('p', x, 350, f'MX{bit}', 'VX', f'CT{bit}', f'DS{bit}', 'VDD', f'{w}u', '0.13u', ng=3 << bit,
          note='steers the cell into VX while the bit is 0')
    s.mos('p', x, 600, f'MIP{bit}', f'CB{bit}', f'CODE{bit}', 'VDD', 'VDD', '1u', '0.13u')
    s.mos('n', x, 800, f'MIN{bit}', f'CB{bit}', f'CODE{bit}', 'VSS', 'VSS', '0.5u', '0.13u',
          note='inverter: a 1 closes MW')
    s.mos('p', x, 1050, f'MJP{bit}', f'CT{bit}', f'CB{bit}', 'VDD', 'VDD', '1u', '0.13u')
    s.mos('n', x, 1250, f'MJN{bit}', f'CT{bit}', f'CB{bit}', 'VSS', 'VSS', '0.5u', '0.13u',
          note='second inverter: MX opens as MW closes')
x = 2300 + 500 * 5
s.mos('p', x, -150, 'MF[6:0]', 'DF', 'VPD', 'VDD', 'VDD', P['wfix'], P['lp'], ng=P['ngfix'],
      note='fixed part, seven cells of 2.86 units: 0.62 of I_nom')
s.mos('p', x, 100, 'MWF', 'VB', 'VSS', 'DF', 'VDD', '176.4u', '0.13u', ng=84,
      note='always-on switch: same drop as the switched cells')

# bias device
x = 2300 + 500 * 6
s.mos('n', x, 350, 'MB[2:0]', 'VB', 'VB', 'NS', 'VSS', '2.75u', '0.13u', rf=True,
      note='three fingers of M1, each its own unit: M1 carries 16 times the DAC current. '
           'One finger alone spent two codes of trim range on its offset, and a fourth would '
           'take bias_gen past 1 mA')
s.mos('n', x + 500, 350, 'MDX', 'VX', 'VX', 'VSS', 'VSS', '8.25u', '0.13u', ng=3, rf=True,
      note='dump diode, three fingers like MB: holds the idle cells near VB, so VP sees no kick')
s.mos('p', x + 500, 100, 'MK', 'VX', 'VPD', 'VDD', 'VDD', '12u', P['lp'], ng=3,
      note='three fingers keep VX alive at code 31')
s.res('rsil', x, 600, 'RS', 'NS', 'VSS', P['wrs'], P['lrs'],
      note='4.3 ohm: the source coil drop at 1/16 of the current')

# power-down holds
s.mos('p', -900, -150, 'MHP', 'VP', 'PDB', 'VDD', 'VDD', '1u', '0.13u', note="core mirror off")
s.mos('p', -900, 100, 'MHD', 'VPD', 'PDB', 'VDD', 'VDD', '1u', '0.13u', note='DAC, tail reference and gate-line buffer off')
s.mos('p', -900, 350, 'MHC', 'VC', 'PDB', 'VDD', 'VDD', '1u', '0.13u',
      note='cascodes kept conducting, so the core can pull VPD down at release')
s.mos('p', -900, 600, 'MHS', 'S', 'PDB', 'VDD', 'VDD', '1u', '0.13u', note='start-up armed for the release')
s.mos('n', -1400, -150, 'MHN', 'VN', 'PD', 'VSS', 'VSS', '1u', '0.13u', note='core off')
s.mos('n', -1400, 100, 'MHB', 'VB', 'PD', 'VSS', 'VSS', '1u', '0.13u',
      note="M1's gate held off through Rb, not left to leak down")
s.mos('n', -1400, 350, 'MHT', 'ITAIL', 'PD', 'VSS', 'VSS', '1u', '0.13u', note="M6's gate held off through R7")

# mode inverters
s.mos('p', -1900, -150, 'MPI', 'PDB', 'PD', 'VDD', 'VDD', '1u', '0.13u')
s.mos('n', -1900, 100, 'MNI', 'PDB', 'PD', 'VSS', 'VSS', '0.5u', '0.13u')
s.mos('p', -1900, 350, 'MLI', 'LPB', 'LP', 'VDD', 'VDD', '1u', '0.13u')
s.mos('n', -1900, 600, 'MKI', 'LPB', 'LP', 'VSS', 'VSS', '0.5u', '0.13u')

s.write(sys.argv[1])
