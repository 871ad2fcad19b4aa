"""grenlo_bias sizes: the device list (nets, W, L, fingers, reason) from which design/gen_bias_sch.py
writes the xschem schematic; spice() prints the same list as a subcircuit for scratch runs.
The sizing runs behind each number are in design/bias_notes.md."""
import math
P=dict(
 unit_wp=20, unit_lp=1.0,        # unit PMOS (one unit branch current)
 cas_wp=20, cas_lp=0.5,          # PMOS cascode
 wn1=30, ln1=1.0, m=16,          # NM1 / NM2
 w3=12, l3=8.0,                  # NM3 triode
 w4=6.3, l4=2.8, ng4=7, k4=3,    # NM4 replica diode (narrow fingers), k4 units of PMOS
 k5=4, w5=8.6, l5=0.6, ng5=2,     # PM5 units into NM5 output diode
 wpb=2, lpb=4, wnb=5, lnb=1.0,   # cascode-gate bias branch
 k6=0.5, w6=3, l6=1, w7=3, l7=1,
 wsn=2, wsp=0.3, lsp=30, wsi=0.5, lsi=1, # VCAS branch
)
def dev(P):
    u=P['unit_wp']; L=P['unit_lp']; c=P['cas_wp']; Lc=P['cas_lp']
    D=[]
    def a(name,typ,d,g,s,b,w,l,ng=None,why=''):
        if ng is None: ng=max(1,math.ceil(w/10-1e-9))
        D.append(dict(name=name,typ=typ,d=d,g=g,s=s,b=b,w=w,l=l,ng=ng,why=why))
    # enable inverter and power-down switches
    a('MEP','p','ENB','EN','VDD','VDD',1,0.13,why='ENB inverter, minimum size')
    a('MEN','n','ENB','EN','VSS','VSS',0.5,0.13,why='ENB inverter, minimum size')
    a('MPD1','p','VBP','EN','VDD','VDD',1,0.13,why='EN low: PMOS mirror gates to VDD')
    a('MPD2','p','VPC','EN','VDD','VDD',1,0.13,why='EN low: cascode gates to VDD')
    a('MND1','n','VGN','ENB','VSS','VSS',0.5,0.13,why='EN low: NM1/NM2 gate to VSS')
    a('MND2','n','VG3','ENB','VSS','VSS',0.5,0.13,why='EN low: NM3 gate to VSS')
    a('MND3','n','VBIAS','ENB','VSS','VSS',0.5,0.13,why='EN low: VBIAS to VSS')
    a('MND4','n','VCAS','ENB','VSS','VSS',0.5,0.13,why='EN low: VCAS to VSS')
    # main cell
    a('PM1','p','P1','VBP','VDD','VDD',u,L,why='unit PMOS 20u/1u (W*L=20 um2, L>=0.5): one unit branch current, ~26 uA at tt')
    a('PM1C','p','VGN','VPC','P1','VDD',c,Lc,why='PMOS cascode, gate VPC: every mirror VSD fixed over VDD (F3)')
    a('NM1','n','VGN','VGN','VSS','VSS',P['wn1'],P['ln1'],why='diode W: IC ~1.1 at 26 uA (weak-moderate, F1); W*L=30 um2 (F2)')
    a('PM2','p','P2','VBP','VDD','VDD',u,L,why='unit PMOS 20u/1u, W*L=20 um2; separate instance from PM1 (mismatch)')
    a('PM2C','p','VBP','VPC','P2','VDD',c,Lc,why='cascode; the mirror diode closes at its drain (VBP)')
    a('NM2C','n','VBP','VG3','N2','VSS',P.get('w2c',40),P.get('l2c',0.5),why='NMOS cascode on NM2, gate VG3 (VDD-independent): VBIAS moves <2 mV over 1.08-1.32 V (F3)')
    a('NM2','n','N2','VGN','VR','VSS',P['m']*P['wn1'],P['ln1'],why='m*W, m=16: NM1 and NM2 separate instances, common centroid in layout')
    a('NM3','n','VR','VG3','VSS','VSS',P['w3'],P['l3'],why='triode resistor: long L=8u (low VT, Vov ~0.5 V), VDS ~0.1 V < Vov/3 (F1)')
    a('PM3','p','P3','VBP','VDD','VDD',P['k4']*u,L,why='k4=3 units into NM4 (strong inversion needs current)')
    a('PM3C','p','VG3','VPC','P3','VDD',P['k4']*c,Lc,why='cascode')
    a('NM4','n','VG3','VG3','VSS','VSS',P['w4'],P['l4'],ng=P['ng4'],why='replica diode, IC ~50; narrow 0.9u fingers raise VT4 ~20 mV over NM3: lower loop gain')
    a('PM5','p','P5','VBP','VDD','VDD',P['k5']*u,L,why='k5=4 units into NM5: ~100 uA at tt 27 C')
    a('PM5C','p','VBIAS','VPC','P5','VDD',P['k5']*c,Lc,why='cascode')
    a('NM5','n','VBIAS','VBIAS','VSS','VSS',P['w5'],P['l5'],ng=P['ng5'],why='output diode: L=0.6u sets the VBIAS temperature slope (-0.30 mV/K at the cell current), W sets 0.469 V at tt 27 C')
    a('PMB','p','VPC','VPC','VDD','VDD',P['wpb'],P['lpb'],why='cascode gate bias: VPC = VDD - VSG(PMB), tracks VDD')
    a('NMB','n','VPC','VGN','VSS','VSS',P['wnb'],P['lnb'],why='1/6 of the NM1 current into PMB')
    a('PM6','p','VCAS','VBP','VDD','VDD',P['k6']*u,L,why='half a unit into the VCAS stack; no cascode: headroom at 1.08 V')
    a('NM6','n','VCAS','VCAS','N6','VSS',P['w6'],P['l6'],why='VCAS stack upper diode: VCAS ~0.85 V at tt')
    a('NM7','n','N6','N6','VSS','VSS',P['w7'],P['l7'],why='VCAS stack lower diode')
    # start-up
    a('MSP','p','X','ENB','VDD','VDD',P.get('wsp',0.3),P.get('lsp',20),why='start-up pull-up, ~0.3 uA, off when EN low')
    a('MSN','n','X','VGN','VSS','VSS',P.get('wsn',1),P['ln1'],why='senses branch current (NM1 mirror)')
    a('MSX','n','X','ENB','VSS','VSS',0.5,0.13,why='EN low: start-up off')
    a('MSI','n','VBP','X','VSS','VSS',P.get('wsi',0.5),P.get('lsi',1),why='injector: pulls VBP down while X high')
    a('MSI2','n','VPC','X','VSS','VSS',P.get('wsi',0.5),P.get('lsi',1),why='injector: pulls the cascode gate VPC down while X high (cold start)')
    return D
def spice(P, name='grenlo_bias'):
    s=[f'.subckt {name} VDD VSS EN VBIAS VCAS VBP']
    for d in dev(P):
        s.append(f"X{d['name']} {d['d']} {d['g']} {d['s']} {d['b']} sg13_lv_{'nmos' if d['typ']=='n' else 'pmos'} w={d['w']:.4g}u l={d['l']:.4g}u ng={d['ng']} m=1")
    s.append('.ends')
    return '\n'.join(s)+'\n'
if __name__=='__main__':
    print(spice(P))
