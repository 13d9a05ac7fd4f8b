import sys
from sheet import Sheet

P = dict(wpair='8e-6', lpair='0.5e-6', ngpair='2', wm='2e-6', lm='0.5e-6', w5='24e-6', ng5='12',
         lp='0.5e-6', wl='28e-6', ngl='14', wt='6e-6', ngt='3', wr='40e-6', ngr='4', lr='0.19e-6',
         rd='96e-6', wf='8e-6', ngf='8', cc='16e-6', rz='4e-6', wcl='2e-6')
P.update(dict(a.split('=') for a in sys.argv[2:]))
n = lambda w, l, ng: dict(w=w, l=l, ng=ng)

ports = [('VDD', 'iopin'), ('VSS', 'iopin'), ('PD', 'ipin'), ('PDB', 'ipin'), ('IB', 'ipin'),
         ('VDAC', 'ipin'), ('VCTL', 'opin')]

bias = [
    ('nmos', 'MB', n('10e-6', '1e-6', 10), dict(D='IB', G='IB', S='VSS'), 'ten 1 um units'),
    ('nmos', 'MF', n(P['wf'], '1e-6', int(P['ngf'])), dict(D='pb', G='IB', S='VSS'), 'eight units, drain sits higher than MB'),
    ('pmos', 'MPF', n('4e-6', P['lp'], 2), dict(S='VDD', G='pb', D='pb'), 'two 5 uA units, short L keeps pb fast on wake'),
    ('pmos', 'MPT', n(P['wt'], P['lp'], int(P['ngt'])), dict(S='VDD', G='pb', D='tail'), 'tail 15 uA'),
    ('nmos', 'MS', n('1e-6', '1e-6', 1), dict(D='vs', G='IB', S='VSS'), 'replica sink 1 uA'),
]
amp = [
    ('pmos', 'M1', n(P['wpair'], P['lpair'], int(P['ngpair'])), dict(S='tail', G='VDAC', D='out1'), 'weak inversion down to 0.05 V input'),
    ('pmos', 'M2', n(P['wpair'], P['lpair'], int(P['ngpair'])), dict(S='tail', G='fbg', D='d2'), 'matches M1'),
    ('nmos', 'M3', n(P['wm'], P['lm'], 1), dict(D='d2', G='d2', S='VSS'), 'low Vgs keeps M1 and M2 saturated'),
    ('nmos', 'M4', n(P['wm'], P['lm'], 1), dict(D='out1', G='d2', S='VSS'), 'matches M3'),
]
out = [
    ('nmos', 'M5', n(P['w5'], P['lm'], int(P['ng5'])), dict(D='VCTL', G='out1', S='VSS'), 'density of M3 at 90 uA'),
    ('pmos', 'MPL', n(P['wl'], P['lp'], int(P['ngl'])), dict(S='VDD', G='pb', D='VCTL'), 'sets the rising slew, 85 uA'),
    ('rppd', 'RZ', dict(w='1e-6', l=P['rz']), dict(P='out1', M='cz'), 'zero near the load pole'),
    ('cmim', 'CC', dict(w=P['cc'], l=P['cc']), dict(c0='VCTL', c1='cz'), 'Miller capacitor, about 0.4 pF'),
]
fb = [
    ('nmos', 'MR', n(P['wr'], P['lr'], int(P['ngr'])), dict(D='rd', G='VCTL', S='vs'), 'varactor L, low density puts code 0 at the C(V) onset'),
    ('rppd', 'RD1', dict(w='0.5e-6', l=P['rd']), dict(P='vs', M='fb'), '50 kohm'),
    ('rppd', 'RD2', dict(w='0.5e-6', l=P['rd']), dict(P='fb', M='VSS'), 'matches RD1'),
    ('rppd', 'RL', dict(w='1e-6', l='4e-6'), dict(P='fb', M='fbg'), 'loop-gain testbench breaks the loop here'),
]
pd = [
    ('nmos', 'MQ1', n('0.5e-6', '0.13e-6', 1), dict(D='IB', G='PD', S='VSS'), 'mirror off'),
    ('pmos', 'MQ2', n('1e-6', '0.13e-6', 1), dict(S='VDD', G='PDB', D='pb'), 'PMOS bias off'),
    ('nmos', 'MQ3', n('0.5e-6', '0.13e-6', 1), dict(D='out1', G='PD', S='VSS'), 'M5 off'),
    ('pmos', 'MQ5', n('1e-6', '0.5e-6', 1), dict(S='VDD', G='PD', D='rd'), 'cuts replica leakage in power-down'),
    ('nmos', 'MQ4', n(P['wcl'], '0.13e-6', 1), dict(D='VCTL', G='PD', S='VSS'), 'VCTL clamp'),
    ('capa', 'CW1', dict(value='20f'), dict(p='VCTL', m='VSS'), 'estimated wire load'),
]
sheet = Sheet(columns=8)
for index, (net, kind) in enumerate(ports):
    sheet.port(kind, net, -300, index * 40)
sheet.row_base = -80
for title, devices in [('Bias', bias), ('Input stage', amp), ('Output stage', out),
                           ('Replica feedback', fb), ('Power-down', pd)]:
    sheet.group(title, devices)
sheet.write(sys.argv[1], __file__)
