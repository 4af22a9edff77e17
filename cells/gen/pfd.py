from schgen import Sch
delay = 'sg13g2_dlygate4sd1_1'
s = Sch([('ipin', 'ref'), ('ipin', 'fb'), ('opin', 'up'), ('opin', 'upb'), ('opin', 'dn'), ('opin', 'dnb'),
         ('opin', 'lockwin'), ('iopin', 'vdd'), ('iopin', 'vss')])

# input buffers
for pin in ('ref', 'fb'):
    s.nmos(f'MNI1_{pin}', f'{pin}_n', pin, 'vss', 'vss', '0.5u', '0.13u', why='light load on the driving stage')
    s.pmos(f'MPI1_{pin}', f'{pin}_n', pin, 'vdd', 'vdd', '1.2u', '0.13u', why='threshold near VDD/2')
    s.nmos(f'MNI2_{pin}', f'{pin}_i', f'{pin}_n', 'vss', 'vss', '1u', '0.13u',
           why='equal edges on both flop clocks whatever drives the pin')
    s.pmos(f'MPI2_{pin}', f'{pin}_i', f'{pin}_n', 'vdd', 'vdd', '2.4u', '0.13u', why='equal rise and fall')

# detector flops
s.std('xref', 'sg13g2_dfrbp_1', {'CLK': 'ref_i', 'D': 'vdd', 'RESET_B': 'rstb', 'Q': 'upq', 'Q_N': 'upq_n'},
      why='up flop, D tied high')
s.std('xfb', 'sg13g2_dfrbp_1', {'CLK': 'fb_i', 'D': 'vdd', 'RESET_B': 'rstb', 'Q': 'dnq', 'Q_N': 'dnq_n'},
      why='down flop, D tied high')

# reset path
s.std('xboth', 'sg13g2_nand2_1', {'A': 'upq', 'B': 'dnq', 'Y': 'both_b'}, why='both high detect')
s.std('xrdly', delay, {'A': 'both_b', 'X': 'rst_d'}, why='reset delay, sets the pump pulse at zero phase error')
s.nmos('MNR1', 'rst_m', 'rst_d', 'vss', 'vss', '1u', '0.13u', why='trim of the reset delay, about 40 ps at tt')
s.pmos('MPR1', 'rst_m', 'rst_d', 'vdd', 'vdd', '2u', '0.13u', why='trim of the reset delay')
s.nmos('MNR2', 'rstb', 'rst_m', 'vss', 'vss', '2u', '0.13u', why='drives both flop resets and the output gates')
s.pmos('MPR2', 'rstb', 'rst_m', 'vdd', 'vdd', '4u', '0.13u', why='drives both flop resets and the output gates')

# output gating
s.std('xgup', 'sg13g2_nand2_1', {'A': 'upq', 'B': 'rstb', 'Y': 'upg_b'},
      why='ends up as soon as reset is asserted, because the flop reset-to-Q delay alone exceeds 400 ps at ss_hot')
s.std('xgdn', 'sg13g2_nand2_1', {'A': 'dnq', 'B': 'rstb', 'Y': 'dng_b'}, why='ends dn with reset, same as up')

# complementary outputs
for g, out, outb in (('upg_b', 'up', 'upb'), ('dng_b', 'dn', 'dnb')):
    s.nmos(f'MNA_{out}', f'{out}_n1', g, 'vss', 'vss', '0.5u', '0.13u', why='first of two inversions')
    s.pmos(f'MPA_{out}', f'{out}_n1', g, 'vdd', 'vdd', '1u', '0.13u', why='first of two inversions')
    s.nmos(f'MNB_{out}', outb, f'{out}_n1', 'vss', 'vss', '1u', '0.13u', why='drives pump switch gates')
    s.pmos(f'MPB_{out}', outb, f'{out}_n1', 'vdd', 'vdd', '2u', '0.13u', why='drives pump switch gates')
    s.nmos(f'MNT_{out}', f'{out}_n2', 'vdd', g, 'vss', '0.5u', '0.13u', why='always-on pass gate matches one inverter delay')
    s.pmos(f'MPT_{out}', g, 'vss', f'{out}_n2', 'vdd', '1u', '0.13u', why='always-on pass gate matches one inverter delay')
    s.nmos(f'MNC_{out}', out, f'{out}_n2', 'vss', 'vss', '1u', '0.13u', why='true driver, same as the complement')
    s.pmos(f'MPC_{out}', out, f'{out}_n2', 'vdd', 'vdd', '2u', '0.13u', why='true driver, same as the complement')

# phase window
for clk, tag in (('ref', 'r'), ('fb', 'f')):
    s.std(f'xd1{tag}', 'sg13g2_dlygate4sd3_1', {'A': f'{clk}_i', 'X': f'{clk}_d1'}, why='window delay, about 345 ps at tt')
    s.std(f'xd2{tag}', 'sg13g2_dlygate4sd3_1', {'A': f'{clk}_d1', 'X': f'{clk}_d2'}, why='window delay, about 345 ps at tt')
    s.std(f'xd3{tag}', 'sg13g2_dlygate4sd3_1', {'A': f'{clk}_d2', 'X': f'{clk}_d3'}, why='window delay, about 345 ps at tt')
    s.std(f'xd4{tag}', 'sg13g2_dlygate4sd1_1', {'A': f'{clk}_d3', 'X': f'{clk}_d4'},
          why='adds 115 ps for the detector latency, so 200 ps of error stays clean at ss and -40 C')
s.std('xwinup', 'sg13g2_dfrbp_1', {'CLK': 'ref_d4', 'D': 'up', 'RESET_B': 'vdd', 'Q': 'late_up', 'Q_N': 'late_up_n'},
      why='samples up 1 ns after ref, holds for the cycle')
s.std('xwindn', 'sg13g2_dfrbp_1', {'CLK': 'fb_d4', 'D': 'dn', 'RESET_B': 'vdd', 'Q': 'late_dn', 'Q_N': 'late_dn_n'},
      why='samples dn 1 ns after fb, holds for the cycle')
s.std('xwin', 'sg13g2_or2_1', {'A': 'late_up', 'B': 'late_dn', 'X': 'lockwin'}, why='either sign of phase error')
s.write('pfd')
