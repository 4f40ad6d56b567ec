rufwakevco re-enable: start-up after EN low for 62.5 ns and for 31 ns
*==============================================================================
* startup_reenable.sp       Start-up after short EN-low pulses
*==============================================================================
.include $ROOT/ip/rufwakevco.spice

*------------------------------------------------------------------- parameters
.param code=0 enfin=0 pd=0 gn=0 f0=2.4e9 tsn=1n
.param tk=100p qk=0 tw=20p rh=1e12
.param tf1=30n te2={tf1+62.5n} tf2={te2+150n} te3={tf2+31n} tend={te3+150n}
.param vtdc={1.08*(1-code/7)} bdc={code/7}

*------------------------------------------------------------------- supply, reference
VDD    vdd   0     {vdd}
IREF   vdd   ibias 50u                                                  ; settled before EN rises

*------------------------------------------------------------------- drivers
VENB   enb   0     pwl(0 {vdd*pd} {tf1} {vdd*pd} {tf1+100p} {vdd*(1-enfin)} {te2} {vdd*(1-enfin)}
+                        {te2+100p} 0 {tf2} 0 {tf2+100p} {vdd*(1-enfin)} {te3} {vdd*(1-enfin)}
+                        {te3+100p} 0)                                 ; EN-bar
XDEN   en    enb   vdd   0     sg13g2_inv_1                             ; standard-cell edge
VBB    bb    0     {vdd*(1-bdc)}
XDB2   b2    bb    vdd   0     sg13g2_inv_1
XDB1   b1    bb    vdd   0     sg13g2_inv_1
XDB0   b0    bb    vdd   0     sg13g2_inv_1
VVT    vtsrc 0     {vtdc}
RLF    vtsrc vtune 10k                                                  ; loop filter output
CLF    vtune 0     10p

*------------------------------------------------------------------- macro, load
XDUT   vdd   0     en    b2    b1    b0    vtune ibias outp  outn  rufwakevco
CLP    outp  0     200f                                                 ; mixer LO port
CLN    outn  0     200f

*------------------------------------------------------------------- tank seed
VRI    ri    0     dc 0 trrandom(2 {tsn} {tsn/2} 1 0)                   ; draws half a step off the deck's round-time edges
VRQ    rq    0     dc 0 trrandom(2 {tsn} {tsn/2} 1 0)
BNZ    xdut.tp xdut.tn i={gn}*(v(ri)*cos(6.283185307*{f0}*time)+v(rq)*sin(6.283185307*{f0}*time))
INZ    xdut.tp xdut.tn dc 0 ac 1                                        ; .noise probe
IKICK  xdut.tn xdut.tp pwl(0 0 {tk-tw} 0 {tk-tw/2} {2*qk/tw} {tk} 0)   ; charge kick, ends at tk

*------------------------------------------------------------------- final-value hold
RHOLD  ibias xdut.nbias {rh}                                            ; 3k in the final-value run

* The run starts at the enabled operating point, kicked to 0.5 V differential at 100 ps (a
* charge: no coil current, as in startup.sp), settled by EN's first fall at 30 ns; EN then
* falls for 62.5 ns (measured edge 1) and for 31 ns (edge 2), with IBIAS left on. The
* final-value run holds NBIAS as in startup.sp and starts at the amplitude before that fall.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set tsu = 423.5e-9
set tfin = 60e-9
foreach c 0 7
  alterparam code=$c
  alterparam enfin=0
  alterparam pd=1
  alterparam gn=0
  alterparam qk=0
  alterparam rh=1e12
  reset
  *------------------------------------------------------------------- seed size
  noise v(xdut.tp,xdut.tn) inz lin 141 1.8g 3.2g
  setplot noise1
  let k = 0
  let kmax = 0
  while k < length(frequency)
    if onoise_spectrum[k] > onoise_spectrum[kmax]
      let kmax = k
    end
    let k = k + 1
  end
  let fpk = frequency[kmax]
  let inpk = inoise_spectrum[kmax]
  let gnv = inpk / sqrt(1n)
  let fpk_ghz = fpk / 1e9
  let in_pa = inpk * 1e12
  echo "noise_f_c{$c}_ghz = $&fpk_ghz"
  echo "noise_in_c{$c}_pa_rthz = $&in_pa"
  alterparam gn=$&gnv
  alterparam f0=$&fpk
  alterparam pd=0
  alterparam qk=1f
  reset
  *------------------------------------------------------------------- seed charge
  save xdut.tp xdut.tn
  tran 10p 120p 0 10p
  let vd = v(xdut.tp) - v(xdut.tn)
  meas tran seed_vd0_v find vd at=80p
  meas tran seed_vd1_v find vd at=100p
  let qs = 1f * 1m / (seed_vd1_v - seed_vd0_v)
  let qs_fc = qs * 1e15
  echo "seed_q_c{$c}_fc = $&qs_fc"
  set qsv = "$&qs"
  let qr = qs * 0.5 / 1m
  alterparam qk=$&qr
  destroy all
  reset
  *------------------------------------------------------------------- EN pulses
  save xdut.tp xdut.tn en xdut.boost xdut.nbias vtune xdut.xcore.tail
  save l.xdut.xcoil.l1#branch l.xdut.xcoil.l2#branch
  tran 10p $tsu 0 10p
  let tp = v(xdut.tp)
  let tn = v(xdut.tn)
  let en = v(en)
  let boost = v(xdut.boost)
  let nbias = v(xdut.nbias)
  let vtune = v(vtune)
  let tail = v(xdut.xcore.tail)
  let il = (i(l.xdut.xcoil.l1) + i(l.xdut.xcoil.l2)) / 2
  wrdata startup_code{$c}.txt tp tn en boost nbias vtune tail il
  echo "# end $tsu" >> startup_code{$c}.txt
  let vd = tp - tn
  let vh = 0.5 * en[0]
  meas tran tfall_s when en=$&vh fall=1
  let tra = tfall_s - 10e-9
  meas tran arun_v max vd from=$&tra to=$&tfall_s
  set arun = "$&arun_v"
  destroy all
  *------------------------------------------------------------------- final value
  let qf = $qsv * $arun / 1m
  alterparam enfin=1
  alterparam qk=$&qf
  alterparam rh=3k
  reset
  save xdut.tp xdut.tn xdut.nbias ibias
  tran 10p $tfin 0 10p
  let tp = v(xdut.tp)
  let tn = v(xdut.tn)
  let nbias = v(xdut.nbias)
  let ibias = v(ibias)
  wrdata final_code{$c}.txt tp tn nbias ibias
  echo "# end $tfin" >> final_code{$c}.txt
  destroy all
end
.endc
.end
