trimlink sense: normal-read and program-verify-read flip resistance of each column

* read path on row 0, preset blown
* No .nodeset: ngspice applies it again at every resume of the sweep, so each resumed
* point started from the hint instead of the last solution and failed Newton.
xreg vref v2v trim0 trim1 ib_reg vddd vdd 0 v2v_reg
xbias ib_reg ib_blb vdd 0 bias
xblbias pbias ib_blb v2v vdd 0 bl_bias
xdout bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 d0 d1 d2 d3 d4 d5 d6 d7
+ pcg lds ldw hold pbias v2v vdd vddd 0 dout_buffer
xarray slpb0 slpb1 slpb2 slpb3 slnd0 slnd1 slnd2 slnd3 v2v rwl1 rwl2 rwl3
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 0 fuse_array row0=255

* supplies and reference
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vvddd vddd_src 0 {vddd}
rvddd vddd_src vddd 1
vvref vref_src 0 1.0
rvref vref_src vref 1k

* read inputs, trim 00
* Word line 0 is tied to V2V, the other word lines and every PD are low, and every SL
* stage pulls its source line to 0 V.
vlow low 0 0
vslhigh slhigh 0 {vdd}
vlds lds_src 0 0
vldw ldw_src 0 {vddd}
rtrim0 low trim0 1k
rtrim1 low trim1 1k
rpcg low pcg 1k
rlds lds_src lds 1k
rldw ldw_src ldw 1k
rhold low hold 1k
rrwl1 low rwl1 1k
rrwl2 low rwl2 1k
rrwl3 low rwl3 1k
rslpb0 slhigh slpb0 1k
rslpb1 slhigh slpb1 1k
rslpb2 slhigh slpb2 1k
rslpb3 slhigh slpb3 1k
rslnd0 slhigh slnd0 1k
rslnd1 slhigh slnd1 1k
rslnd2 slhigh slnd2 1k
rslnd3 slhigh slnd3 1k
rpd0 low pd0 1k
rpd1 low pd1 1k
rpd2 low pd2 1k
rpd3 low pd3 1k
rpd4 low pd4 1k
rpd5 low pd5 1k
rpd6 low pd6 1k
rpd7 low pd7 1k

* sweep counter, one point a bisection step
vcount count 0 0
rcount count 0 1k

* next stage, the control latches
xload0 dn0 d0 vddd 0 sg13g2_inv_1
xload1 dn1 d1 vddd 0 sg13g2_inv_1
xload2 dn2 d2 vddd 0 sg13g2_inv_1
xload3 dn3 d3 vddd 0 sg13g2_inv_1
xload4 dn4 d4 vddd 0 sg13g2_inv_1
xload5 dn5 d5 vddd 0 sg13g2_inv_1
xload6 dn6 d6 vddd 0 sg13g2_inv_1
xload7 dn7 d7 vddd 0 sg13g2_inv_1

.control
* Every column's link is bisected in log(R) at once, program-verify-read first, in eight
* steps to 0.5 %. The brackets end below the bit-line level where the loads leave
* saturation. A column whose flip lies outside its bracket prints nothing, so its row fails.

* A cold operating point of the read path takes about a thousand iterations, so the steps
* are the points of one DC sweep of a dummy source instead. The sweep pauses after every
* point, the links are altered, and the next point starts from the last solution.
* When Newton fails on a point, ngspice clears the solution and runs gmin stepping from
* zero, which costs as much as the cold point. Newton fails when a sense inverter starts
* a point mid-swing: its gain of a few thousand turns a small bit-line step into a jump of
* tens of volts on s, and the solution goes to NaN. So each link walks to its new value in
* sub-steps, 1e-4 in log(R) doubling while its inverter is mid-swing, 0.5 % within 5 % of
* its trip and 4 to 8 % away from it, with the trip predicted from the bit line against
* the replica trip vt. Only the cold point and the load switch then need gmin steps.
option noopiter itl2=20 gminfactor=3
* A point that fails gmin and source stepping ends the run instead of going on to
* ngspice's transient operating point, which is not a DC solution and costs minutes.
optran 0 1 1 0 10u 0
save d0 d1 d2 d3 d4 d5 d6 d7 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+ xdout.s0 xdout.s1 xdout.s2 xdout.s3 xdout.s4 xdout.s5 xdout.s6 xdout.s7
+ xblbias.vt v2v vddd count
let steps = 8
let point = 1
let target = 0
let level = 0
let half = 0
let last = 0
let hit = vector(8)
let lo = vector(8)
let hi = vector(8)
let r_normal = vector(8)
let r_verify = vector(8)
let valid_normal = vector(8)
let valid_verify = vector(8)

* sub-step sizes, in log(R)
let fine = 0.005
let coarse = 0.04
let window = 0.05
let first = 1e-4
let link = vector(8)
let link = 0 * link + 20e3
let left = vector(8)
let bitline = vector(8)
let sense = vector(8)
let swing = vector(8)
let ramp = vector(8)
let ramp = 0 * ramp + first
let limit = vector(8)
let cap = vector(8)
let long = vector(8)
let move = vector(8)

* cold point
stop when v(count) > 0.5
dc vcount 0 5000 1
let last = length(v(vddd)) - 1
let level = v(vddd)[last]

* does Newton survive a resume
* If a resumed point fails Newton even with nothing altered, each sub-step would cost a
* cold start. A resume with nothing altered tells: gmin stepping from zero repeats the
* cold point bit for bit, while Newton moves it by a few 1e-10. Where it fails, every link
* jumps straight to its mid.
let point = 2
delete all
stop when v(count) > 1.5
resume
let walk = abs(v(v2v)[2] - v(v2v)[0]) + abs(v(bl0)[2] - v(bl0)[0]) + abs(v(bl7)[2] - v(bl7)[0])
let walk = walk gt 0

* bisection, weak load then strong load
let mode = 0
while mode lt 2
  if mode = 0
    let lo = 0 * lo + 5e3
    let hi = 0 * hi + 60e3
  else
    if walk = 0
      alter vldw dc = 0
      alter vlds dc = level
    end
    let lo = 0 * lo + 1.8e3
    let hi = 0 * hi + 28e3
  end
  let bottom = lo
  let top = hi
  let step = 0
  while step lt steps
    let mid = sqrt(lo * hi)

    * walk every link to mid
    let left = ln(mid / link)
    while vecmax(abs(left)) gt 1e-12
      let last = length(v(vddd)) - 1
      let bitline[0] = v(bl0)[last]
      let bitline[1] = v(bl1)[last]
      let bitline[2] = v(bl2)[last]
      let bitline[3] = v(bl3)[last]
      let bitline[4] = v(bl4)[last]
      let bitline[5] = v(bl5)[last]
      let bitline[6] = v(bl6)[last]
      let bitline[7] = v(bl7)[last]
      let sense[0] = v(xdout.s0)[last]
      let sense[1] = v(xdout.s1)[last]
      let sense[2] = v(xdout.s2)[last]
      let sense[3] = v(xdout.s3)[last]
      let sense[4] = v(xdout.s4)[last]
      let sense[5] = v(xdout.s5)[last]
      let sense[6] = v(xdout.s6)[last]
      let sense[7] = v(xdout.s7)[last]

      * distance to the trip, bit line taken as proportional to R
      let limit = abs(ln(bitline / v(xblbias.vt)[last])) - window
      let limit = (limit lt fine) * fine + (limit ge fine) * limit
      let cap = coarse + coarse * (bitline lt 0.9 * v(xblbias.vt)[last])
      let limit = (limit gt cap) * cap + (limit le cap) * limit

      * inverters mid-swing
      let swing = (sense gt 0.1 * v(v2v)[last]) * (sense lt 0.9 * v(v2v)[last])
      let limit = swing * ((ramp lt limit) * ramp + (ramp ge limit) * limit) + (1 - swing) * limit
      let ramp = swing * 2 * ramp + (1 - swing) * first
      let limit = walk * limit + (1 - walk) * 100

      let long = abs(left) gt limit
      let move = long * limit * ((left gt 0) - (left lt 0))
      let link = (1 - long) * mid + long * link * exp(move)
      let left = ln(mid / link)
      alter @r.xarray.xf_0_0.rb[resistance] = link[0]
      alter @r.xarray.xf_0_1.rb[resistance] = link[1]
      alter @r.xarray.xf_0_2.rb[resistance] = link[2]
      alter @r.xarray.xf_0_3.rb[resistance] = link[3]
      alter @r.xarray.xf_0_4.rb[resistance] = link[4]
      alter @r.xarray.xf_0_5.rb[resistance] = link[5]
      alter @r.xarray.xf_0_6.rb[resistance] = link[6]
      alter @r.xarray.xf_0_7.rb[resistance] = link[7]
      let point = point + 1
      let target = point - 0.5
      delete all
      stop when v(count) > $&target
      resume
    end

    * strong load in, weak load out
    * The switch is made at the first normal-read mid, where every bit line sits well under
    * its trip. Made at the last verify level, it put the bit lines near V2V and cost three
    * more gmin fallbacks.
    if mode = 1
      if step = 0
        if walk = 1
          alter vldw dc = 0
          alter vlds dc = level
          let point = point + 1
          let target = point - 0.5
          delete all
          stop when v(count) > $&target
          resume
        end
      end
    end

    let last = length(v(vddd)) - 1
    let half = 0.5 * v(vddd)[last]
    let hit[0] = v(d0)[last] gt half
    let hit[1] = v(d1)[last] gt half
    let hit[2] = v(d2)[last] gt half
    let hit[3] = v(d3)[last] gt half
    let hit[4] = v(d4)[last] gt half
    let hit[5] = v(d5)[last] gt half
    let hit[6] = v(d6)[last] gt half
    let hit[7] = v(d7)[last] gt half
    let lo = hit * lo + (1 - hit) * mid
    let hi = hit * mid + (1 - hit) * hi
    let step = step + 1
  end
  if mode = 0
    let r_verify = sqrt(lo * hi)
    let valid_verify = (lo gt bottom) * (hi lt top)
  else
    let r_normal = sqrt(lo * hi)
    let valid_normal = (lo gt bottom) * (hi lt top)
  end
  let mode = mode + 1
end

* every point solved
let last = length(v(vddd)) - 1
if v(count)[last] lt point - 0.5
  echo error: the sweep stopped at point $&last
  let valid_normal = 0 * valid_normal
  let valid_verify = 0 * valid_verify
end

* figures, one line a column
if valid_normal[0] gt 0.5
  let r_read_kohm = r_normal[0] / 1000
  print r_read_kohm
  if valid_verify[0] gt 0.5
    let r_ratio = r_verify[0] / r_normal[0]
    print r_ratio
  else
    echo column 0: program-verify-read flip outside its bracket
  end
else
  echo column 0: normal-read flip outside its bracket
end
if valid_normal[1] gt 0.5
  let r_read_kohm = r_normal[1] / 1000
  print r_read_kohm
  if valid_verify[1] gt 0.5
    let r_ratio = r_verify[1] / r_normal[1]
    print r_ratio
  else
    echo column 1: program-verify-read flip outside its bracket
  end
else
  echo column 1: normal-read flip outside its bracket
end
if valid_normal[2] gt 0.5
  let r_read_kohm = r_normal[2] / 1000
  print r_read_kohm
  if valid_verify[2] gt 0.5
    let r_ratio = r_verify[2] / r_normal[2]
    print r_ratio
  else
    echo column 2: program-verify-read flip outside its bracket
  end
else
  echo column 2: normal-read flip outside its bracket
end
if valid_normal[3] gt 0.5
  let r_read_kohm = r_normal[3] / 1000
  print r_read_kohm
  if valid_verify[3] gt 0.5
    let r_ratio = r_verify[3] / r_normal[3]
    print r_ratio
  else
    echo column 3: program-verify-read flip outside its bracket
  end
else
  echo column 3: normal-read flip outside its bracket
end
if valid_normal[4] gt 0.5
  let r_read_kohm = r_normal[4] / 1000
  print r_read_kohm
  if valid_verify[4] gt 0.5
    let r_ratio = r_verify[4] / r_normal[4]
    print r_ratio
  else
    echo column 4: program-verify-read flip outside its bracket
  end
else
  echo column 4: normal-read flip outside its bracket
end
if valid_normal[5] gt 0.5
  let r_read_kohm = r_normal[5] / 1000
  print r_read_kohm
  if valid_verify[5] gt 0.5
    let r_ratio = r_verify[5] / r_normal[5]
    print r_ratio
  else
    echo column 5: program-verify-read flip outside its bracket
  end
else
  echo column 5: normal-read flip outside its bracket
end
if valid_normal[6] gt 0.5
  let r_read_kohm = r_normal[6] / 1000
  print r_read_kohm
  if valid_verify[6] gt 0.5
    let r_ratio = r_verify[6] / r_normal[6]
    print r_ratio
  else
    echo column 6: program-verify-read flip outside its bracket
  end
else
  echo column 6: normal-read flip outside its bracket
end
if valid_normal[7] gt 0.5
  let r_read_kohm = r_normal[7] / 1000
  print r_read_kohm
  if valid_verify[7] gt 0.5
    let r_ratio = r_verify[7] / r_normal[7]
    print r_ratio
  else
    echo column 7: program-verify-read flip outside its bracket
  end
else
  echo column 7: normal-read flip outside its bracket
end
.endc
.end
