* bitcell_retention -- data retention voltage (DRV) of one bitcell in hold (WL = 0, BL = BLB = VDD).
* budget: points=810 iterations=15000 (per analysis, flow/ngspice.tcl: 4x the most seen, 201 points and 3563 iterations)
* Criterion: DRV = lowest supply at which the hold SNM (butterfly, rotated-axis method as in
*  bitcell_butterfly.cir, smaller lobe) is above 1 mV, i.e. the cell is still bistable with a
*  resolvable margin (1 mV = numerical floor of "SNM > 0"). Found by bisection on VDD between
*  20 mV and the corner supply (short=1: 8 steps, ~5 mV resolution; short=0: 12 steps, ~0.3 mV).
*  Also reported: hold SNM at 0.3 V, and the DRV for a 10%-of-VDD margin (hold SNM >= 0.1*VDD).
* Output: RESULT drv_mv drv10_mv hsnm300_mv
.include setup.inc
VDD vdd 0 {vdd}
VSS vss 0 0
VWL wl 0 0
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
X1 bl blb wl vdd vss bitcell
Vc c 0 0
Bq fq 0 V=v(x1.qb)-v(c)
Bqb fqb 0 V=v(x1.q)+v(c)
Rq fq x1.q 1e-3
Rqb fqb x1.qb 1e12
.control
if short = 1
  let nbis = 8
else
  let nbis = 12
end
let npt = 200
let h = npt/2
* -------- hold SNM at a given supply: macro as a repeated block, input vv, output snmv (string)
let vv = 0.3
let crit = 0
let lo = 0
let hi = 0
let k = -1
let ncase = 0
* ncase 0: single point at 0.3 V; 1: bisection for 1 mV; 2: bisection for 10 % VDD
while ncase < 3
  if ncase = 1
    let lo = 0.02
    let hi = vdd0
    let crit = 0.001
    let k = 0
  end
  if ncase = 2
    let lo = 0.02
    let hi = vdd0
    let k = 0
  end
  let go = 1
  while go = 1
    if k >= 0
      let vv = (lo + hi)/2
    end
    if ncase = 2
      let crit = 0.1*vv
    end
    let st = 2*vv/npt
    let clo = -vv
    let chi = vv + st/2
    alter vdd dc = $&vv
    alter vbl dc = $&vv
    alter vblb dc = $&vv
    alter rq 1e-3
    alter rqb 1e12
    dc vc $&clo $&chi $&st
    rusage totiter traniter tranpoints
    let sa = v(x1.q)+v(x1.qb)
    set pa = "$curplot"
    alter rq 1e12
    alter rqb 1e-3
    dc vc $&clo $&chi $&st
    rusage totiter traniter tranpoints
    let d = ({$pa}.sa - (v(x1.q)+v(x1.qb)))/2
    let d1 = d[h,npt]
    let d0 = -d[0,h]
    let s = min(vecmax(d1), vecmax(d0))
    set sv = "$&s"
    setplot const
    destroy all
    let s = $sv
    if k < 0
      let hs = 1000*s
      echo "RESULT hsnm300_mv $&hs"
      let go = 0
    else
      if s > crit
        let hi = vv
      else
        let lo = vv
      end
      let k = k + 1
      if k >= nbis
        let go = 0
      end
    end
  end
  if ncase = 1
    let drv = 1000*hi
    echo "RESULT drv_mv $&drv"
  end
  if ncase = 2
    let drv10 = 1000*hi
    echo "RESULT drv10_mv $&drv10"
  end
  let ncase = ncase + 1
end
.endc
.end
