* nsrsa_arc -- the NSR-SA cell's read arc BL -> QB for its Liberty view (views/lib/nsrsa_<corner>.lib),
* budget: points=7200 iterations=16300 (per analysis, flow/ngspice.tcl: 4x the most seen, 1793 points and 4068 iterations)
* characterised as any cell is: BL driven by a full-swing ramp (VDD -> 0, 10-90 % transition trin) into the
* amplifier with QB loaded by cl, delay from BL 50 % falling to QB 50 % rising (the library's thresholds),
* and the QB 10-90 % rise time, over a 3 x 3 grid of input transition x output load (as the array's tables).
* The amplifier is read as the column reads it (obra::protocol): held in reset (RST high, RSTB low) for
* p_rst from 0 with BL at VDD, released (RSTB rises, RST falls, 50 ps edges), and BL starts to fall p_rw
* after the release, where the word line would rise. A real bitline falls far slower (a cell's read
* current into the column's load: the array's WL -> QB tables hold that); the amplifier trips about one
* threshold (60-120 mV) below VDD, so for a BL transition much slower than the largest here the delay from
* BL 50 % would turn negative: the table covers 20-300 ps.
* The released amplifier is not a latch that holds: BL rising back by a full swing (tbr = 3 ns after it fell) flips
* it back, QB falls (negative_unate both ways); measured as the other half of the arc: BL 50 % rising -> QB 50 %
* falling and the QB 90-10 % fall time, at the same transition and load.
* Grid (.csparam): trin tr_1..tr_3 = 20/100/300 ps, cl cl_1..cl_3 = 1/5/20 fF.
* Figures (i = transition index, j = load index): tr_idx_<i>_ps, cl_idx_<j>_ff; d_<i>_<j>_ps (BL 50 %
*  falling -> QB 50 % rising), tr_<i>_<j>_ps (QB 10-90 %); df_<i>_<j>_ps (BL 50 % rising -> QB 50 % falling),
*  tf_<i>_<j>_ps (QB 90-10 %); ok_<i>_<j> (QB below 10 % before the BL ramp, above 90 % before BL rises back,
*  below 10 % at the end); arc_ok (the product).
* step 5 ps, max step 10 ps.
.param trin=100p
.param cl=5f
.include setup.inc
.csparam tr_1=20p
.csparam tr_2=100p
.csparam tr_3=300p
.csparam cl_1=1f
.csparam cl_2=5f
.csparam cl_3=20f
.param tb={p_rst + p_rw}
.csparam tb={p_rst + p_rw}
.param tbr={p_rst + p_rw + 3n}
.csparam tbr={p_rst + p_rw + 3n}
VDD vdd 0 {vdd}
VSS vss 0 0
VRST rst 0 PWL(0 {vdd} {p_rst} {vdd} {p_rst+50p} 0)
VRSTB rstb 0 PWL(0 0 {p_rst} 0 {p_rst+50p} {vdd})
VBL bl 0 PWL(0 {vdd} {tb} {vdd} {tb+trin/0.8} 0 {tbr} 0 {tbr+trin/0.8} {vdd})
XSA bl rst rstb qb vdd vss nsrsa
CQB qb 0 {cl}
.control
let vh = vdd0/2
let v10 = 0.1*vdd0
let v90 = 0.9*vdd0
let trs = vector(3)
let cls = vector(3)
let trs[0] = tr_1
let trs[1] = tr_2
let trs[2] = tr_3
let cls[0] = cl_1
let cls[1] = cl_2
let cls[2] = cl_3
let allok = 1
let i = 0
while i < 3
  let ii = i + 1
  set si = "$&ii"
  let trp = 1e12*trs[i]
  echo "RESULT tr_idx_{$si}_ps $&trp"
  let clf = 1e15*cls[i]
  echo "RESULT cl_idx_{$si}_ff $&clf"
  let i = i + 1
end
let i = 0
while i < 3
  let j = 0
  while j < 3
    let ii = i + 1
    let jj = j + 1
    set si = "$&ii"
    set sj = "$&jj"
    let trv = trs[i]
    let clv = cls[j]
    let tend = tbr + trv/0.8 + 3e-9
    alterparam trin = $&trv
    alterparam cl = $&clv
    reset
    stop after $obra_points
    tran 5p $&tend 0 10p
    rusage totiter traniter tranpoints
    let ta = tb - 0.1e-9
    meas tran qpre find v(qb) at=$&ta
    meas tran tbl when v(bl)=$&vh fall=1 td=$&ta
    meas tran tqb when v(qb)=$&vh rise=1 td=$&ta
    meas tran tq10 when v(qb)=$&v10 rise=1 td=$&ta
    meas tran tq90 when v(qb)=$&v90 rise=1 td=$&ta
    let te = tbr - 0.05e-9
    meas tran qhi find v(qb) at=$&te
    let tr0 = tbr - 0.05e-9
    meas tran tblr when v(bl)=$&vh rise=1 td=$&tr0
    meas tran tqf when v(qb)=$&vh fall=1 td=$&tr0
    meas tran tf90 when v(qb)=$&v90 fall=1 td=$&tr0
    meas tran tf10 when v(qb)=$&v10 fall=1 td=$&tr0
    let te = tend - 0.05e-9
    meas tran qend find v(qb) at=$&te
    let dv = 1e12*(tqb - tbl)
    let trr = 1e12*(tq90 - tq10)
    let dfv = 1e12*(tqf - tblr)
    let tfv = 1e12*(tf10 - tf90)
    let okv = 1
    if qpre gt v10
      let okv = 0
    end
    if qhi lt v90
      let okv = 0
    end
    if qend gt v10
      let okv = 0
    end
    set s1 = "$&dv"
    set s2 = "$&trr"
    set s3 = "$&okv"
    set s4 = "$&dfv"
    set s5 = "$&tfv"
    setplot const
    destroy all
    let allok = allok * $s3
    echo "RESULT d_{$si}_{$sj}_ps $s1"
    echo "RESULT tr_{$si}_{$sj}_ps $s2"
    echo "RESULT df_{$si}_{$sj}_ps $s4"
    echo "RESULT tf_{$si}_{$sj}_ps $s5"
    echo "RESULT ok_{$si}_{$sj} $s3"
    let j = j + 1
  end
  let i = i + 1
end
echo "RESULT arc_ok $&allok"
.endc
.end
