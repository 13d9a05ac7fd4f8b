import sys
from sheet import Sheet

P = dict(wn='2e-6', ln='2e-6', wn2='16e-6', k='8', wp='4e-6', lp='1e-6', rl='60e-6', rw='1e-6')
P.update(dict(a.split('=') for a in sys.argv[2:]))
n = lambda w, l, ng: dict(w=w, l=l, ng=ng)

ports = [('VDD', 'iopin'), ('VSS', 'iopin'), ('PD', 'ipin'), ('PDB', 'ipin'),
         ('IB_BUF', 'opin'), ('IB_DET', 'opin'), ('IB_ATEST', 'opin'), ('VSH', 'opin'), ('VSM', 'opin')]

core = [
    ('nmos', 'MN1', n(P['wn'], P['ln'], 1), dict(D='ng', G='ng', S='VSS'), 'unit device'),
    ('nmos', 'MN2', n(P['wn2'], P['ln'], int(P.get('k', 4))), dict(D='pg', G='ng', S='rs'), 'eight units'),
    ('rppd', 'RS', dict(w=P['rw'], l=P['rl']), dict(P='rs', M='VSS'), 'sets 10 uA'),
    ('pmos', 'MP1', n(P['wp'], P['lp'], 1), dict(S='VDD', G='pg', D='ng'), '1 um L for supply rejection'),
    ('pmos', 'MP2', n(P['wp'], P['lp'], 1), dict(S='VDD', G='pg', D='pg'), 'matches MP1'),
]
outs = [
    ('pmos', 'MPB', n(P['wp'], P['lp'], 1), dict(S='VDD', G='pg', D='IB_BUF'), 'copy of MP2'),
    ('pmos', 'MPD', n(P['wp'], P['lp'], 1), dict(S='VDD', G='pg', D='IB_DET'), 'copy of MP2'),
    ('pmos', 'MPA', n(P['wp'], P['lp'], 1), dict(S='VDD', G='pg', D='IB_ATEST'), 'copy of MP2'),
]
# raised varactor levels: 36 units of about 33 kohm, always on so that VSH and VSM hold through power-down
levels = ['VDD'] + ['v%d' % k for k in range(1, 36)] + ['VSS']
levels[26] = 'VSH'
levels[31] = 'VSM'
notes = {0: '33 kohm unit, 1 uA in all', 26: 'VSH = VDD * 10 / 36', 31: 'VSM = VDD * 5 / 36'}
shift = [('rppd', 'RV%d' % k, dict(w='0.5e-6', l='64e-6'), dict(P=levels[k], M=levels[k + 1]), notes.get(k))
         for k in range(36)]

# The same ratio at 30 kohm in normal operation. A code step couples the varactors' gate charge into the
# bypass of VSH and VSM, and only a source of a few kohm brings them back within 250 ns.
fast_levels = ['ftop'] + ['f%d' % k for k in range(1, 36)] + ['fbot']
fast_levels[26] = 'VSH'
fast_levels[31] = 'VSM'
fast_notes = {0: '833 ohm unit, 40 uA, 6 kohm at VSH', 26: 'same tap as the 33 kohm string'}
fast = [('pmos', 'MFT', n('20e-6', '0.13e-6', 4), dict(S='VDD', G='PD', D='ftop'), 'off in power-down, 0.3% of the top leg'),
        ('nmos', 'MFB', n('20e-6', '0.13e-6', 4), dict(D='fbot', G='PDB', S='VSS'), 'off in power-down, 0.6% of the bottom leg')]
fast += [('rppd', 'RF%d' % k, dict(w='2e-6', l='6.2e-6'), dict(P=fast_levels[k], M=fast_levels[k + 1]), fast_notes.get(k))
         for k in range(36)]
start = [
    ('pmos', 'MS1', n('0.15e-6', '10e-6', 1), dict(S='VDD', G='PD', D='kick'), 'weak pull-up, under 1 uA'),
    ('nmos', 'MS2', n('1e-6', '1e-6', 1), dict(D='kick', G='ng', S='VSS'), 'ends the kick once ng is up'),
    ('nmos', 'MS3', n('1e-6', '0.13e-6', 1), dict(D='pg', G='kick', S='ng'), 'kick current from pg into ng'),
]
pd = [
    ('pmos', 'MQ1', n('0.5e-6', '0.13e-6', 1), dict(S='VDD', G='PDB', D='pg'), 'PMOS off'),
    ('nmos', 'MQ2', n('0.5e-6', '0.13e-6', 1), dict(D='ng', G='PD', S='VSS'), 'NMOS off'),
    ('nmos', 'MQ3', n('0.5e-6', '0.13e-6', 1), dict(D='kick', G='PD', S='VSS'), 'holds MS3 off'),
]
sheet = Sheet(columns=8)
for index, (net, kind) in enumerate(ports):
    sheet.port(kind, net, -300, index * 40)
sheet.row_base = -80
for title, devices in [('Constant-gm core', core), ('Outputs', outs), ('Raised varactor levels', shift), ('Low-impedance levels', fast), ('Start-up', start), ('Power-down', pd)]:
    sheet.group(title, devices)
sheet.write(sys.argv[1], __file__)
