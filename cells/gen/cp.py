from schgen import Sch
s = Sch([('ipin', 'up'), ('ipin', 'upb'), ('ipin', 'dn'), ('ipin', 'dnb'), ('iopin', 'out'), ('iopin', 'vn'),
         ('iopin', 'vp'), ('ipin', 'trim2'), ('ipin', 'trim1'), ('ipin', 'trim0'), ('ipin', 'loop_en'),
         ('iopin', 'vdd'), ('iopin', 'vss')])

# control complements
s.std('xinv_en', 'sg13g2_inv_1', {'A': 'loop_en', 'Y': 'enb'}, why='loop_en complement')
for k in (2, 1, 0):
    s.std(f'xinv_t{k}', 'sg13g2_inv_1', {'A': f'trim{k}', 'Y': f'trimb{k}'}, why='trim complement')

# gated bias lines
s.nmos('MEN_N', 'vng', 'loop_en', 'vn', 'vss', '0.5u', '0.13u', why='passes vn, gate load only')
s.pmos('MEP_N', 'vn', 'enb', 'vng', 'vdd', '1u', '0.13u', why='passes vn, gate load only')
s.nmos('MOFF_N', 'vng', 'enb', 'vss', 'vss', '0.5u', '0.13u', why='parks NMOS tails off')
s.nmos('MEN_P', 'vpg', 'loop_en', 'vp', 'vss', '0.5u', '0.13u', why='passes vp, gate load only')
s.pmos('MEP_P', 'vp', 'enb', 'vpg', 'vdd', '1u', '0.13u', why='passes vp, gate load only')
s.pmos('MOFF_P', 'vpg', 'loop_en', 'vdd', 'vdd', '1u', '0.13u', why='parks sources off')
s.nmos('MOFF_C', 'vnc', 'enb', 'vss', 'vss', '0.5u', '0.13u', why='parks sinks off')

# trim gate switches
for k in (2, 1, 0):
    s.nmos(f'MTN{k}', f'pg{k}', f'trim{k}', 'vpg', 'vss', '0.5u', '0.13u', why='connects trim leg gate')
    s.pmos(f'MTP{k}', 'vpg', f'trimb{k}', f'pg{k}', 'vdd', '1u', '0.13u', why='connects trim leg gate')
    s.pmos(f'MTO{k}', f'pg{k}', f'trim{k}', 'vdd', 'vdd', '0.5u', '0.13u', why='holds an unused leg off')

# up sources, main and replica
legs = (('B', 'vpg', '2.7u', '0.75 of alpha = 1.2 PMOS units'),
        ('2', 'pg2', '0.9u', 'trim2 leg, 4/16 of alpha'),
        ('1', 'pg1', '0.45u', 'trim1 leg, 2/16 of alpha'),
        ('0', 'pg0', '0.225u', 'trim0 leg, 1/16 of alpha'))
for tag, gate, w, why in legs:
    s.pmos(f'MSRC{tag}', 'su', gate, 'vdd', 'vdd', w, '0.5u', why=why)
for tag, gate, w, why in legs:
    s.pmos(f'MREP{tag}', 'sr_u', gate, 'vdd', 'vdd', w, '0.5u', why='replica, equal to the main leg')

# down sinks, slaved by the matching amplifier
s.nmos('MSNK', 'sd', 'vnc', 'vss', 'vss', '2.4u', '0.5u', why='twice the alpha copy width for headroom at out = 0.3 V')
s.nmos('MSNKR', 'sr_d', 'vnc', 'vss', 'vss', '2.4u', '0.5u', why='replica sink, equal to the main sink')

# steering switch drive
s.std('xg_uo', 'sg13g2_nand2_1', {'A': 'up', 'B': 'loop_en', 'Y': 'g_uo'}, why='up to out, low active')
s.std('xg_ud', 'sg13g2_nor2_1', {'A': 'upb', 'B': 'enb', 'Y': 'g_ud'}, why='up to dummy, low active')
s.std('xg_do', 'sg13g2_nor2_1', {'A': 'dnb', 'B': 'enb', 'Y': 'g_do'}, why='dn to out')
s.std('xg_dd', 'sg13g2_nand2_1', {'A': 'dn', 'B': 'loop_en', 'Y': 'g_dd'}, why='dn to dummy')

# steering switches and replica switches
s.pmos('MSWUO', 'out', 'g_uo', 'su', 'vdd', '1u', '0.13u', why='small to limit charge injection')
s.pmos('MSWUD', 'dum', 'g_ud', 'su', 'vdd', '1u', '0.13u', why='equal to the out switch')
s.nmos('MSWDO', 'out', 'g_do', 'sd', 'vss', '0.5u', '0.13u', why='small to limit charge injection')
s.nmos('MSWDD', 'dum', 'g_dd', 'sd', 'vss', '0.5u', '0.13u', why='equal to the out switch')
s.pmos('MRSWU', 'rep', 'vss', 'sr_u', 'vdd', '1u', '0.13u', why='always on, copies the up switch drop')
s.nmos('MRSWD', 'rep', 'vdd', 'sr_d', 'vss', '0.5u', '0.13u', why='always on, copies the down switch drop')

def ota(tag, inp, inn, outn, ntail_w, ptail_w):
    s.nmos(f'M{tag}N1', f'{tag}_a', inp, f'{tag}_tn', 'vss', '2u', '0.5u', why='NMOS input pair, works with out above 0.6 V')
    s.nmos(f'M{tag}N2', f'{tag}_c', inn, f'{tag}_tn', 'vss', '2u', '0.5u', why='NMOS input pair')
    s.nmos(f'M{tag}NT', f'{tag}_tn', 'vng', 'vss', 'vss', ntail_w, '0.5u', why='tail, copy of the NMOS unit')
    s.pmos(f'M{tag}P3', f'{tag}_a', f'{tag}_a', 'vdd', 'vdd', '3u', '0.5u', why='mirror, unit PMOS size')
    s.pmos(f'M{tag}P4', outn, f'{tag}_a', 'vdd', 'vdd', '3u', '0.5u', why='pushes the inp side current')
    s.pmos(f'M{tag}P3B', f'{tag}_c', f'{tag}_c', 'vdd', 'vdd', '3u', '0.5u', why='mirror, unit PMOS size')
    s.pmos(f'M{tag}P4B', f'{tag}_d', f'{tag}_c', 'vdd', 'vdd', '3u', '0.5u', why='turns the inn side current')
    s.nmos(f'M{tag}N9', f'{tag}_d', f'{tag}_d', 'vss', 'vss', '1u', '0.5u', why='mirror, unit NMOS size')
    s.nmos(f'M{tag}N10', outn, f'{tag}_d', 'vss', 'vss', '1u', '0.5u', why='pulls the inn side current')
    s.pmos(f'M{tag}P5', f'{tag}_b', inp, f'{tag}_tp', 'vdd', '6u', '0.5u', why='PMOS input pair, works with out below 0.6 V')
    s.pmos(f'M{tag}P6', f'{tag}_e', inn, f'{tag}_tp', 'vdd', '6u', '0.5u', why='PMOS input pair')
    s.pmos(f'M{tag}PT', f'{tag}_tp', 'vpg', 'vdd', 'vdd', ptail_w, '0.5u', why='tail, copy of the PMOS unit')
    s.nmos(f'M{tag}N7', f'{tag}_b', f'{tag}_b', 'vss', 'vss', '1u', '0.5u', why='mirror, unit NMOS size')
    s.nmos(f'M{tag}N8', outn, f'{tag}_b', 'vss', 'vss', '1u', '0.5u', why='pulls the inp side current')
    s.nmos(f'M{tag}N7B', f'{tag}_e', f'{tag}_e', 'vss', 'vss', '1u', '0.5u', why='mirror, unit NMOS size')
    s.nmos(f'M{tag}N8B', f'{tag}_f', f'{tag}_e', 'vss', 'vss', '1u', '0.5u', why='turns the inn side current')
    s.pmos(f'M{tag}P11', f'{tag}_f', f'{tag}_f', 'vdd', 'vdd', '3u', '0.5u', why='mirror, unit PMOS size')
    s.pmos(f'M{tag}P12', outn, f'{tag}_f', 'vdd', 'vdd', '3u', '0.5u', why='pushes the inn side current')

# matching amplifier
ota('am', 'rep', 'out', 'vnc', '0.5u', '1.5u')
s.cap('CC', 'vnc', 'cz', '14u', '14u', why='0.3 pF Miller cap across the replica sink')
s.res('RZ', 'cz', 'rep', '0.5u', '9.5u', why='5 kohm, about 1/gm of the sink, cancels the right-half-plane zero')

# dummy buffer
ota('ab', 'out', 'dum', 'dum', '1u', '3u')
s.cap('CDUM', 'dum', 'vss', '26u', '26u', why='1 pF holds dum through one-sided pulses')
s.write('cp')
