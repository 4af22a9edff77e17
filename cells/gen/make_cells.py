import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gensch import write
S = dict(WP1='1u', WN1='1u', WP2='1u', WN2='1.2u', WP3='1.5u', WN3='0.8u', WNO='0.6u', WPO='1.2u')
L = '0.13u'
tspc = [
    ('n', 'M1', 'clkb clk vss vss', '0.5u', L, 1, 'input inverter, replicated by tap_dummy_div'),
    ('p', 'M2', 'clkb clk vdd vdd', '1u', L, 1, 'input inverter, replicated by tap_dummy_div'),
    ('n', 'M3', 'ck clkb vss vss', '1u', L, 1, 'second input inverter, replicated by tap_dummy_div'),
    ('p', 'M4', 'ck clkb vdd vdd', '2u', L, 1, 'second input inverter, replicated by tap_dummy_div'),
]
def flop(tag, a, b, x, y, out, S=S, n=0, ck='ck', pullup='parallel pull-up, sized for the 1.5 GHz precharge'):
    return [
        ('p', 'M%d' % (n + 1), 'pu%s %s vdd vdd' % (tag, a), S['WP1'], L, 1, pullup),
        ('p', 'M%d' % (n + 2), 'pu%s %s vdd vdd' % (tag, b), S['WP1'], L, 1, pullup),
        ('p', 'M%d' % (n + 3), '%s %s pu%s vdd' % (x, ck, tag), S['WP1'], L, 1, 'clocked pull-up of the first stage'),
        ('n', 'M%d' % (n + 4), '%s %s pd%s vss' % (x, a, tag), S['WN1'], L, 1, 'series pull-down, equal to the pull-up'),
        ('n', 'M%d' % (n + 5), 'pd%s %s vss vss' % (tag, b), S['WN1'], L, 1, 'series pull-down, equal to the pull-up'),
        ('p', 'M%d' % (n + 6), '%s %s vdd vdd' % (y, ck), S['WP2'], L, 1, 'precharge of the second stage'),
        ('n', 'M%d' % (n + 7), '%s %s ev%s vss' % (y, x, tag), S['WN2'], L, 1, 'wider than the output stack so the second stage falls first'),
        ('n', 'M%d' % (n + 8), 'ev%s %s vss vss' % (tag, ck), S['WN2'], L, 1, 'clocked foot, same width as its partner'),
        ('p', 'M%d' % (n + 9), '%s %s vdd vdd' % (out, y), S['WP3'], L, 1, 'output pull-up against a two-high stack'),
        ('n', 'M%d' % (n + 10), '%s %s os%s vss' % (out, ck, tag), S['WN3'], L, 1, 'narrow to keep the dip small when the output holds high'),
        ('n', 'M%d' % (n + 11), 'os%s %s vss vss' % (tag, y), S['WN3'], L, 1, 'narrow to keep the dip small when the output holds high'),
    ]
tspc += flop('q', 'qb', 'eb', 'xq', 'yq', 'qb', n=len(tspc))
tspc += [
    ('n', 'M16', 'out qb vss vss', S['WNO'], L, 1, 'output inverter, drives the next clock pin and wire'),
    ('p', 'M17', 'out qb vdd vdd', S['WPO'], L, 1, 'twice the nmos for equal edges'),
]
tspc += flop('m', 'modin', 'out', 'xm', 'ym', 'mb', n=len(tspc))
tspc += [
    ('n', 'M29', 'm mb vss vss', '0.5u', L, 1, 'small, drives one gate pair'),
    ('p', 'M30', 'm mb vdd vdd', '1u', L, 1, 'small, drives one gate pair'),
    ('n', 'M31', 'eb m sw vss', '1u', L, 1, 'swallow gate, two in series'),
    ('n', 'M32', 'sw p vss vss', '1u', L, 1, 'swallow gate, two in series'),
    ('p', 'M33', 'eb m vdd vdd', '1u', L, 1, 'swallow gate pull-up'),
    ('p', 'M34', 'eb p vdd vdd', '1u', L, 1, 'swallow gate pull-up'),
]
# renumber flop m devices
fixed = []
for k, dev in enumerate(tspc):
    dev = list(dev)
    dev[1] = 'M%d' % (k + 1)
    fixed.append(tuple(dev))
write('div_tspc.sch', [('in', 'clk'), ('in', 'p'), ('in', 'modin'), ('out', 'out'), ('io', 'vdd'), ('io', 'vss')], fixed)

S23 = dict(WP1='0.7u', WN1='0.7u', WP2='0.7u', WN2='0.8u', WP3='1u', WN3='0.6u')
div23 = flop('q', 'qb', 'eb', 'xq', 'yq', 'qb', S=S23, ck='clk', pullup='parallel pull-up, 0.7 of div_tspc at half its clock rate')
div23 += [
    ('n', 'M', 'out qb vss vss', S['WNO'], L, 1, 'output inverter, drives the next clock pin and wire'),
    ('p', 'M', 'out qb vdd vdd', S['WPO'], L, 1, 'twice the nmos for equal edges'),
]
div23 += flop('m', 'modin', 'out', 'xm', 'ym', 'mb', S=S23, ck='clk', pullup='parallel pull-up, 0.7 of div_tspc at half its clock rate')
div23 += [
    ('n', 'M', 'modout mb vss vss', '0.6u', L, 1, 'drives the previous stage and its own swallow gate'),
    ('p', 'M', 'modout mb vdd vdd', '1.2u', L, 1, 'drives the previous stage and its own swallow gate'),
    ('n', 'M', 'eb modout sw vss', '0.7u', L, 1, 'swallow gate, two in series'),
    ('n', 'M', 'sw p vss vss', '0.7u', L, 1, 'swallow gate, two in series'),
    ('p', 'M', 'eb modout vdd vdd', '0.7u', L, 1, 'swallow gate pull-up'),
    ('p', 'M', 'eb p vdd vdd', '0.7u', L, 1, 'swallow gate pull-up'),
]
div23 = [tuple(list(d[:1]) + ['M%d' % (k + 1)] + list(d[2:])) for k, d in enumerate(div23)]
write('div23.sch', [('in', 'clk'), ('in', 'p'), ('in', 'modin'), ('out', 'out'), ('out', 'modout'), ('io', 'vdd'), ('io', 'vss')], div23)

outbuf = [
    ('n', 'M1', 'first in vss vss', '0.5u', L, 1, 'first stage, replicated by tap_dummy_out'),
    ('p', 'M2', 'first in vdd vdd', '1u', L, 1, 'first stage, replicated by tap_dummy_out'),
    ('n', 'M3', 'second first vss vss', '1.5u', L, 1, 'second stage, replicated by tap_dummy_out'),
    ('p', 'M4', 'second first vdd vdd', '3u', L, 1, 'second stage, replicated by tap_dummy_out'),
    ('n', 'M5', 'out second vss vss', '8u', L, 2, 'about fan-out 6 into the serializer clock pins and wire'),
    ('p', 'M6', 'out second vdd vdd', '16u', L, 4, 'ratio 2 gives the closest rise and fall with the least duty shift'),
]
write('outbuf.sch', [('in', 'in'), ('out', 'out'), ('io', 'vdd'), ('io', 'vss')], outbuf, columns=2)
