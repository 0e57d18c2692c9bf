ladder bench: leg saturation margin and rail split of the core
* ==============================================================================
* ladder.sp  leg drain margin over pinch-off at four codes
* ==============================================================================

.include ../cells/lt_bias.spice
.include ../cells/lt_ladder.spice
.include ../cells/lt_cascode.spice
.include ../cells/lt_mirror.spice
.include ../cells/lt_rth.spice
.include include/iref.sp
.include include/pins.sp

.param vdd=1.8

vdd   vdd 0 {vdd}
xiref vdd iref refok bench_iref

vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
ed0 e0 0 b0 0 {vdd}
ed1 e1 0 b1 0 {vdd}
ed2 e2 0 b2 0 {vdd}
ed3 e3 0 b3 0 {vdd}
ed4 e4 0 b4 0 {vdd}
ed5 e5 0 b5 0 {vdd}
xd0 e0 d0 vdd bench_drive
xd1 e1 d1 vdd bench_drive
xd2 e2 d2 vdd bench_drive
xd3 e3 d3 vdd bench_drive
xd4 e4 d4 vdd bench_drive
xd5 e5 d5 vdd bench_drive

xbias vdd 0 iref iref vcn vbp vtail           lt_bias
xlad  vdd 0 iref d0 d1 d2 d3 d4 d5 io1 io2    lt_ladder
xcas  vdd 0 vcn vbp io1 io2 x1 x2 rg rg       lt_cascode
xmir  vdd 0 iref vbp x1 x1 x2 vth             lt_mirror
xrth  vth 0                                   lt_rth

* comparator input load on the threshold node
cvth vth 0 50f

* ------------------------------------------------------------------------------
* Margins at codes 0, 1, 32 and 63
* ------------------------------------------------------------------------------
* A leg's margin is the V_DS of its unit's top segment, the only one that
* pinches off, less the model's saturation voltage, over the legs of both the
* ladder and the replica. The rail cascode margins
* are taken the same way at the same codes. The mirror devices' own margin is
* taken at code 63, where they carry the most current, and the threshold at
* code 0 is the keep-alive's uncancelled residual.

.control
set num_threads=1
let margin = 9
let split = 0
let casc = 9
let mirror = 9
let residual = 0
let span = 0
let code = 0
let pass = 0
while pass < 4
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16) - 2*floor(code/32)
  let bit5 = floor(code/32)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3
  alter vb4 dc = $&bit4
  alter vb5 dc = $&bit5
  op
  let m5 = v(xlad.l5) - v(xlad.xl5.u1) - @m.xlad.xl5.xu1.msky130_fd_pr__nfet_01v8[vdsat]
  let m4 = v(xlad.l4) - v(xlad.xl4.u1) - @m.xlad.xl4.xu1.msky130_fd_pr__nfet_01v8[vdsat]
  let m3 = v(xlad.l3) - v(xlad.xl3.u1) - @m.xlad.xl3.xu1.msky130_fd_pr__nfet_01v8[vdsat]
  let m2 = v(xlad.l2) - v(xlad.xl2.u1) - @m.xlad.xl2.xu1.msky130_fd_pr__nfet_01v8[vdsat]
  let m1 = v(xlad.l1) - v(xlad.xl1.u1) - @m.xlad.xl1.xu1.msky130_fd_pr__nfet_01v8[vdsat]
  let m0 = v(xlad.l0) - v(xlad.xl0.u1) - @m.xlad.xl0.xu1.msky130_fd_pr__nfet_01v8[vdsat]
  let mt = v(io2) - v(xlad.xt.u1) - @m.xlad.xt.xu1.msky130_fd_pr__nfet_01v8[vdsat]
  let r5 = v(xbias.l5) - v(xbias.xl5.u1) - @m.xbias.xl5.xu1.msky130_fd_pr__nfet_01v8[vdsat]
  let r4 = v(xbias.l4) - v(xbias.xl4.u1) - @m.xbias.xl4.xu1.msky130_fd_pr__nfet_01v8[vdsat]
  let r3 = v(xbias.l3) - v(xbias.xl3.u1) - @m.xbias.xl3.xu1.msky130_fd_pr__nfet_01v8[vdsat]
  let r2 = v(xbias.l2) - v(xbias.xl2.u1) - @m.xbias.xl2.xu1.msky130_fd_pr__nfet_01v8[vdsat]
  let r1 = v(xbias.l1) - v(xbias.xl1.u1) - @m.xbias.xl1.xu1.msky130_fd_pr__nfet_01v8[vdsat]
  let r0 = v(xbias.l0) - v(xbias.xl0.u1) - @m.xbias.xl0.xu1.msky130_fd_pr__nfet_01v8[vdsat]
  let rt = v(xbias.r) - v(xbias.xt.u1) - @m.xbias.xt.xu1.msky130_fd_pr__nfet_01v8[vdsat]
  let legs = vector(14)
  let legs[0] = m5
  let legs[1] = m4
  let legs[2] = m3
  let legs[3] = m2
  let legs[4] = m1
  let legs[5] = m0
  let legs[6] = mt
  let legs[7] = r5
  let legs[8] = r4
  let legs[9] = r3
  let legs[10] = r2
  let legs[11] = r1
  let legs[12] = r0
  let legs[13] = rt
  let least = vecmin(legs)
  echo "code $&code: keep-alive $&@m.xlad.xk.xk1.msky130_fd_pr__nfet_01v8[id] A, leg margin $&least V, rails $&v(io1) $&v(io2) V, replica rail $&v(xbias.r) V, vcn $&v(vcn) V, vg $&v(iref) V, x1 $&v(x1) V, vth $&v(vth) V"
  if least < margin
    let margin = least
  end
  if abs(v(io1) - v(io2)) > split
    let split = abs(v(io1) - v(io2))
  end
  let c1 = v(x1) - v(io1) - @m.xcas.xc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let c2 = v(x2) - v(io2) - @m.xcas.xc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  if c1 < casc
    let casc = c1
  end
  if c2 < casc
    let casc = c2
  end
  if code = 0
    let residual = 1e3*v(vth)
  end
  if code = 63
    let span = 1e3*v(vth) - residual
    let s1 = v(vdd) - v(xmir.a1) - @m.xmir.xm1a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    let s2 = v(vdd) - v(xmir.a2) - @m.xmir.xm2a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    let mirror = min(s1, s2)
    let sd = v(vdd) - v(xmir.a1)
    echo "code 63: mirror input V_SD $&sd V, VDSAT $&@m.xmir.xm1a.msky130_fd_pr__pfet_01v8_lvt[vdsat] V"
  end
  destroy op1
  let pass = pass + 1
  if pass = 1
    let code = 1
  end
  if pass = 2
    let code = 32
  end
  if pass = 3
    let code = 63
  end
end
echo "leg_margin_min_v = $&margin"
echo "rail_split_max_v = $&split"
echo "cascode_margin_min_v = $&casc"
echo "mirror_margin_v = $&mirror"
echo "zero_code_vth_mv = $&residual"
echo "vth_span_mv = $&span"
.endc
.end
