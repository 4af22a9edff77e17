from schgen import Sch
s = Sch([('iopin', 'vc1'), ('ipin', 'preset_en'), ('ipin', 'sel1'), ('ipin', 'sel0'), ('iopin', 'vdd'), ('iopin', 'vss')])

# select decode
s.std('xinv_en', 'sg13g2_inv_1', {'A': 'preset_en', 'Y': 'enb'}, why='enable complement')
s.std('xinv_s1', 'sg13g2_inv_1', {'A': 'sel1', 'Y': 'sel1b'}, why='select complement')
s.std('xinv_s0', 'sg13g2_inv_1', {'A': 'sel0', 'Y': 'sel0b'}, why='select complement')
s.std('xdec30', 'sg13g2_nand3_1', {'A': 'preset_en', 'B': 'sel1b', 'C': 'sel0b', 'Y': 'on30b'}, why='sel = 00')
s.std('xdec50', 'sg13g2_nand2_1', {'A': 'preset_en', 'B': 'sel0', 'Y': 'on50b'}, why='sel = 01 or 11')
s.std('xdec70', 'sg13g2_nand3_1', {'A': 'preset_en', 'B': 'sel1', 'C': 'sel0b', 'Y': 'on70b'}, why='sel = 10')
for t in ('30', '50', '70'):
    s.std(f'xinv{t}', 'sg13g2_inv_1', {'A': f'on{t}b', 'Y': f'on{t}'}, why='switch drive')

# string enable
s.pmos('MHEAD', 'top', 'enb', 'vdd', 'vdd', '80u', '0.13u', ng=16, why='about 25 ohm, taken out of the top unit')
s.nmos('MFOOT', 'bot', 'preset_en', 'vss', 'vss', '32u', '0.13u', ng=8, why='about 20 ohm, taken out of the bottom unit')

# string of ten 320 ohm units
chain = ['top', 'a1', 'a2', 't70', 'b1', 't50', 'b2', 't30', 'c1', 'c2', 'bot']
for i in range(10):
    length, why = '2.22u', '320 ohm unit, taps are ratios of equal units'
    if i == 0:
        length, why = '2.03u', 'unit less the header, keeps the 0.7 tap exact'
    if i == 9:
        length, why = '2.07u', 'unit less the footer, keeps the 0.3 tap exact'
    s.res(f'RS{i}', chain[i], chain[i + 1], '2u', length, why=why)

# tap switches
s.nmos('MT30', 'vc1', 'on30', 't30', 'vss', '10u', '0.13u', ng=2, why='about 200 ohm at the 0.3 tap, NMOS alone')
s.nmos('MT50', 'vc1', 'on50', 't50', 'vss', '80u', '0.13u', ng=16,
       why='NMOS alone, wide because mid-rail overdrive is under 0.1 V at ss and -40 C')
s.nmos('MT70N', 'vc1', 'on70', 't70', 'vss', '10u', '0.13u', ng=2,
       why='carries the first part of an upward step, where the small PMOS alone is slew limited near 60 uA at ss and -40 C')
s.pmos('MT70', 't70', 'on70b', 'vc1', 'vdd', '6u', '0.13u', ng=2,
       why='PMOS alone and kept to 6 um, because its drain junction is the main leakage into vc1 at 125 C')

# mid-rail keeper
s.pmos('MKEN', 'kp', 'preset_en', 'vdd', 'vdd', '0.5u', '0.13u', why='keeper runs only while the string is off')
s.pmos('MKP', 't50', 't50', 'kp', 'vdd', '0.5u', '4u', why='long diode, about 1 uA')
s.nmos('MKN', 't50', 't50', 'kn', 'vss', '0.3u', '4u', why='long diode, about 1 uA')
s.nmos('MKNS', 'kn', 'enb', 'vss', 'vss', '0.3u', '0.13u', why='keeper runs only while the string is off')
s.write('preset')
