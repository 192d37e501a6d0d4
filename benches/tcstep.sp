* empref TC trim step: V_REF at 27 C for every TC code from -63 to +63, and for codes -63, 0 and
* +63 at -40 and 125 C, at the corner's process and supply
* A transient in this rig, from code 0 with the lines stepped to a full-scale code, stalled the
* time step in the HBT model as the level shifters flipped, at every setting tried that was not
* a lottery (doc/failures.md); the settled transients at codes -63 and +63 are bench startup's.
* tools/tcstep.py reads the files written here and prints the rows' figures.
.include $ROOT/benches/static.inc

* At large negative codes a second state exists, with node a held below b and V_REF near 0.74 V
* (design review R2), into which an operating point started from zero fell at codes -56 to -63.
* Every operating point here therefore starts from V_REF near its working value. Each
* temperature sweep's 27 C point is compared with the operating point at the same code.
.nodeset v(vref)=1.2
* From scratch, gmin stepping at TC code -32 at slow_cold failed from the default start of every
* node, and converged from the working point's main nodes (tt, code 0, 27 C, rounded). The trim
* cell's diode and reference start at 0.45 V, their level at a non-zero code (at code 0 they sit
* near 0 V): without them one code of the planted fault's run failed. The same start serves every
* code at the three corners (doc/failures.md, TC trim).
.nodeset v(xdut.out)=1.2 v(xdut.pb)=2.48 v(xdut.xloop.pz)=2.48                 ; OTA output, P rails
.nodeset v(xdut.xloop.np)=0.66 v(xdut.xloop.nz)=0.66                            ; N rails
.nodeset v(xdut.xloop.a)=0.64 v(xdut.xloop.b)=0.64                              ; core's nodes
.nodeset v(xdut.xloop.inp)=0.64 v(xdut.xloop.inn)=0.64                          ; OTA inputs
.nodeset v(xdut.xloop.e8)=0.58 v(xdut.xloop.t)=0.74                             ; Q8's emitter side, top
.nodeset v(xdut.xloop.kick)=0.56 v(xdut.bfb)=1.31                               ; bias loop
.nodeset v(xdut.xloop.xbias.qb)=0.59 v(xdut.xloop.xbias.qc)=0.69                ; bias HBT
.nodeset v(xdut.xloop.xota.tail)=1.24 v(xdut.xloop.xota.out1)=0.73              ; OTA first stage
.nodeset v(xdut.xloop.xota.diode)=0.71                                          ; OTA load
.nodeset v(xdut.xloop.xstart.run)=3.3 v(xdut.okh)=3.3 v(ok)=1.2                 ; start-up done
.nodeset v(xdut.xloop.xtc.unit)=0.45 v(xdut.xloop.xtc.ref)=0.45                ; TC trim's diode and reference

.control
option temp=27

* Each code is its own operating point. A step of the code flips level shifters, from which
* neither a dc sweep nor Newton from the last solution converged, so each point is solved from
* scratch with gmin stepping. The direct Newton attempt first never converged here, and at
* fast_hot and code -63 it left the operating point failing altogether, so it is skipped. KLU
* took 40% less CPU than Sparse with V_REF equal within 1 nV, but failed four operating points at
* fast_hot, where Sparse failed none.
option noopiter
let vl = @vlog[dc]
set vl = $&vl


* the full-scale codes and code 0 over temperature, each in one sweep from 125 C down to -40 C in
* 1 C steps, every point from its solved neighbour. A sweep's first point is solved from scratch:
* at 27 C it failed at fast_hot and code -63 where a plain operating point converged, and from
* scratch at -40 C the tc bench's sweep fails at slow_cold.
foreach code -63 0 63
  let mag = abs($code)
  let b = ($code lt 0) * $vl
  alter vtc6 dc = $&b
  let b = (floor((mag + 0.5) / 32) - 2 * floor((mag + 0.5) / 64)) * $vl
  alter vtc5 dc = $&b
  let b = (floor((mag + 0.5) / 16) - 2 * floor((mag + 0.5) / 32)) * $vl
  alter vtc4 dc = $&b
  let b = (floor((mag + 0.5) / 8) - 2 * floor((mag + 0.5) / 16)) * $vl
  alter vtc3 dc = $&b
  let b = (floor((mag + 0.5) / 4) - 2 * floor((mag + 0.5) / 8)) * $vl
  alter vtc2 dc = $&b
  let b = (floor((mag + 0.5) / 2) - 2 * floor((mag + 0.5) / 4)) * $vl
  alter vtc1 dc = $&b
  let b = (floor(mag + 0.5) - 2 * floor((mag + 0.5) / 2)) * $vl
  alter vtc0 dc = $&b
  dc temp 125 -40 -1
  set sweep = $curplot
  setplot const
  let tccode = $code
  let temp = -40
  let vref = {$sweep}.vref[165]
  let from27 = {$sweep}.vref[98]
  print tccode temp vref from27 >> tcstep_temps.txt
  let temp = 125
  let vref = {$sweep}.vref[0]
  print tccode temp vref from27 >> tcstep_temps.txt
  destroy all
end

* Each code is its own operating point, solved from scratch as above.
let start = -63
set code = $&start
while $code lt 64
  let mag = abs($code)
  let b = ($code lt 0) * $vl
  alter vtc6 dc = $&b
  let b = (floor((mag + 0.5) / 32) - 2 * floor((mag + 0.5) / 64)) * $vl
  alter vtc5 dc = $&b
  let b = (floor((mag + 0.5) / 16) - 2 * floor((mag + 0.5) / 32)) * $vl
  alter vtc4 dc = $&b
  let b = (floor((mag + 0.5) / 8) - 2 * floor((mag + 0.5) / 16)) * $vl
  alter vtc3 dc = $&b
  let b = (floor((mag + 0.5) / 4) - 2 * floor((mag + 0.5) / 8)) * $vl
  alter vtc2 dc = $&b
  let b = (floor((mag + 0.5) / 2) - 2 * floor((mag + 0.5) / 4)) * $vl
  alter vtc1 dc = $&b
  let b = (floor(mag + 0.5) - 2 * floor((mag + 0.5) / 2)) * $vl
  alter vtc0 dc = $&b
  op
  let tccode = $code
  let vref = v(vref)
  print tccode vref >> tcstep_codes.txt

  let next = $code + 1
  set code = $&next
  destroy all
end

.endc
