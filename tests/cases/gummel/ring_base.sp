ring-condition base current of one npn13G2, Nx 10, at tt and 27 C
.lib cornerHBT.lib hbt_typ
.temp 27

* device held at one VBE between the grid points of the sweep
vpoint point 0 dc 0.6425
vpointbase point pointbase dc 0
xpoint 0 pointbase 0 0 npn13G2 Nx=10

* device driven through 64 phases of 0.64 V plus 0.2 V sin(phi)
vindex index 0 dc 0
bdrive drive 0 v = 0.64 + 0.2*sin(2*pi*v(index)/64)
vdrivebase drive drivebase dc 0
xdrive 0 drivebase 0 0 npn13G2 Nx=10

.control
set num_threads=1
dc vindex 0 63 1
let point_ib = i(vpointbase)[0]
let mean_ib = mean(i(vdrivebase))
let phases = length(i(vdrivebase))
print point_ib mean_ib phases
quit
.endc
.end
