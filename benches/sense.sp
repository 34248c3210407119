trimlink sense: normal-read and program-verify-read flip resistance of each column

* read path on row 0, preset blown
* The operating point needs a hint for the regulator and the load bias; without it one
* mismatch sample at slow and -40 C failed every fallback of ngspice.
.nodeset v(v2v)=2.0 v(xreg.fb)=1.0 v(pbias)=1.0 v(xblbias.vr)=0.8 v(xblbias.vt)=0.8 v(xreg.gate)=2.6
xreg vref v2v trim0 trim1 rden ib_reg vddd vdd 0 hold v2v_reg
xbias ib_reg ib_blb vdd 0 bias
xblbias pbias ib_blb v2v vdd 0 bl_bias
xdout bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 d0 d1 d2 d3 d4 d5 d6 d7
+ pcg lds ldw hold pbias v2v vddd 0 dout_buffer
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
* stage pulls its source line to 0 V. The regulator's read window (rden) stays closed: it
* only raises the OTA bias and adds the bleed, which move V2V by well under 1 mV in DC, and
* the boosted regulator's operating point takes a thousand more iterations.
vlow low 0 0
vslhigh slhigh 0 {vdd}
vlds lds_src 0 0
vldw ldw_src 0 {vddd}
rtrim0 low trim0 1k
rtrim1 low trim1 1k
rrden low rden 1k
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
* On steps where sense inverters flip, Newton from the last point often fails with the
* regulator on V2V, so it is made to give up early and fall back on coarse gmin steps. This
* changes the effort, not the result.
option noopiter itl2=20 gminfactor=10
save d0 d1 d2 d3 d4 d5 d6 d7 vddd count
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

* cold point
stop when v(count) > 0.5
dc vcount 0 100 1
let last = length(v(vddd)) - 1
let level = v(vddd)[last]

* bisection, weak load then strong load
let mode = 0
while mode lt 2
  if mode = 0
    let lo = 0 * lo + 5e3
    let hi = 0 * hi + 60e3
  else
    alter vldw dc = 0
    alter vlds dc = level
    let lo = 0 * lo + 1.8e3
    let hi = 0 * hi + 28e3
  end
  let bottom = lo
  let top = hi
  let step = 0
  while step lt steps
    let mid = sqrt(lo * hi)
    alter @r.xarray.xf_0_0.rb[resistance] = mid[0]
    alter @r.xarray.xf_0_1.rb[resistance] = mid[1]
    alter @r.xarray.xf_0_2.rb[resistance] = mid[2]
    alter @r.xarray.xf_0_3.rb[resistance] = mid[3]
    alter @r.xarray.xf_0_4.rb[resistance] = mid[4]
    alter @r.xarray.xf_0_5.rb[resistance] = mid[5]
    alter @r.xarray.xf_0_6.rb[resistance] = mid[6]
    alter @r.xarray.xf_0_7.rb[resistance] = mid[7]
    let point = point + 1
    let target = point - 0.5
    delete all
    stop when v(count) > $&target
    resume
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
