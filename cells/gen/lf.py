from schgen import Sch
s = Sch([('iopin', 'vctrl'), ('iopin', 'vc1'), ('iopin', 'vss')])
s.res('R1', 'vctrl', 'vc1', '0.5u', '43u', why='22 kohm zero resistor at 257 ohm/sq plus heads')
s.cap('C1', 'vc1', 'vss', '40u', '40u', m=10, why='24 pF integrating cap, ten 2.4 pF plates')
s.cap('C2', 'vctrl', 'vss', '18.2u', '18.2u', why='0.5 pF ripple cap')
s.write('lf')
