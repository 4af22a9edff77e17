from schgen import Sch
s = Sch([('ipin', 'in'), ('opin', 'out'), ('iopin', 'vdd'), ('iopin', 'vss')])
s.nmos('MN1', 'mid', 'in', 'vss', 'vss', '1u', '0.13u', why='input stage, small load on the 50 ohm line')
s.pmos('MP1', 'mid', 'in', 'vdd', 'vdd', '2.5u', '0.13u', why='threshold near VDD/2')
s.nmos('MN2', 'out', 'mid', 'vss', 'vss', '2u', '0.13u', why='sharp edge into the detector pin and its wire')
s.pmos('MP2', 'out', 'mid', 'vdd', 'vdd', '5u', '0.13u', why='equal rise and fall')
s.write('refbuf')
