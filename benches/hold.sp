fri5t column stored-0 hold
.include vwll.sp
.include ../cells/fri5t_column.spice

.option gmin=1e-15 $ the default 1e-12 S across every junction is larger than the leakage that holds Q
* With KLU the operating point of the extracted column at 0 C passed over the nodesets and found every
* cell storing 1. The sparse solver keeps the stored 0s, and the state check below still guards it.
.option sparse

* supplies and strobes
vdd vdd 0 {vdd}
vwll vwll 0 {vwll}
vdis dis 0 {vdd}
vread read 0 0
vsae sae 0 0
vwen wen 0 0
vd d 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0

Xcolumn bl vwll vwll vwll vwll vwll vwll vwll vwll vwll vwll vwll vwll vwll vwll vwll vwll read dis sae wen d trim0 trim1 q vdd 0 fri5t_column

* every cell storing 0
.nodeset v(xcolumn.xcell0.q)=0 v(xcolumn.xcell1.q)=0 v(xcolumn.xcell2.q)=0 v(xcolumn.xcell3.q)=0 v(xcolumn.xcell4.q)=0 v(xcolumn.xcell5.q)=0 v(xcolumn.xcell6.q)=0 v(xcolumn.xcell7.q)=0 v(xcolumn.xcell8.q)=0 v(xcolumn.xcell9.q)=0 v(xcolumn.xcell10.q)=0 v(xcolumn.xcell11.q)=0 v(xcolumn.xcell12.q)=0 v(xcolumn.xcell13.q)=0 v(xcolumn.xcell14.q)=0 v(xcolumn.xcell15.q)=0
.nodeset v(xcolumn.xcell0.x)={vdd} v(xcolumn.xcell1.x)={vdd} v(xcolumn.xcell2.x)={vdd} v(xcolumn.xcell3.x)={vdd} v(xcolumn.xcell4.x)={vdd} v(xcolumn.xcell5.x)={vdd} v(xcolumn.xcell6.x)={vdd} v(xcolumn.xcell7.x)={vdd} v(xcolumn.xcell8.x)={vdd} v(xcolumn.xcell9.x)={vdd} v(xcolumn.xcell10.x)={vdd} v(xcolumn.xcell11.x)={vdd} v(xcolumn.xcell12.x)={vdd} v(xcolumn.xcell13.x)={vdd} v(xcolumn.xcell14.x)={vdd} v(xcolumn.xcell15.x)={vdd}

.control
set num_threads=1
op

* highest Q, and the state check
* each node is named in full, so that the extracted column's names can stand in for the schematic's
let qcells = vector(16)
let xcells = vector(16)
let qcells[0] = v(xcolumn.xcell0.q)
let xcells[0] = v(xcolumn.xcell0.x)
let qcells[1] = v(xcolumn.xcell1.q)
let xcells[1] = v(xcolumn.xcell1.x)
let qcells[2] = v(xcolumn.xcell2.q)
let xcells[2] = v(xcolumn.xcell2.x)
let qcells[3] = v(xcolumn.xcell3.q)
let xcells[3] = v(xcolumn.xcell3.x)
let qcells[4] = v(xcolumn.xcell4.q)
let xcells[4] = v(xcolumn.xcell4.x)
let qcells[5] = v(xcolumn.xcell5.q)
let xcells[5] = v(xcolumn.xcell5.x)
let qcells[6] = v(xcolumn.xcell6.q)
let xcells[6] = v(xcolumn.xcell6.x)
let qcells[7] = v(xcolumn.xcell7.q)
let xcells[7] = v(xcolumn.xcell7.x)
let qcells[8] = v(xcolumn.xcell8.q)
let xcells[8] = v(xcolumn.xcell8.x)
let qcells[9] = v(xcolumn.xcell9.q)
let xcells[9] = v(xcolumn.xcell9.x)
let qcells[10] = v(xcolumn.xcell10.q)
let xcells[10] = v(xcolumn.xcell10.x)
let qcells[11] = v(xcolumn.xcell11.q)
let xcells[11] = v(xcolumn.xcell11.x)
let qcells[12] = v(xcolumn.xcell12.q)
let xcells[12] = v(xcolumn.xcell12.x)
let qcells[13] = v(xcolumn.xcell13.q)
let xcells[13] = v(xcolumn.xcell13.x)
let qcells[14] = v(xcolumn.xcell14.q)
let xcells[14] = v(xcolumn.xcell14.x)
let qcells[15] = v(xcolumn.xcell15.q)
let xcells[15] = v(xcolumn.xcell15.x)
let supply = v(vdd)
let qmax = vecmax(qcells)
let wrong = 0
if qmax > supply/2
  let wrong = 1
end
if vecmin(xcells) < 0.9*supply
  let wrong = 1
end

if wrong > 0
  let qmax = 9.99
end
echo "q0_max_v = $&qmax"
.endc

.end
