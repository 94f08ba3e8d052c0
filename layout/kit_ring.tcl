snap internal

set gate sky130_fd_sc_hd__inv_2
set tap sky130_fd_sc_hd__tapvpwrvgnd_1
set stages 7
set pitch 1.38
set tap_width 0.46

proc A {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc place {cell x} {
    box ${x}um 0 ${x}um 0
    getcell $cell child 0 0 parent ${x}um 0
}
proc name {layer x y text} {
    box ${x}um ${y}um ${x}um ${y}um
    label $text FreeSans 0.1um 0 0 0 c $layer
}
proc pin {layer x y text} {
    name $layer $x $y $text
    port make
}

load kit_ring -force

# CELLS
place $tap 0
for {set k 0} {$k < $stages} {incr k} {
    place $gate [expr {$tap_width + $k * $pitch}]
}
set xr [expr {$tap_width + $stages * $pitch}]
place $tap $xr

# JUMPERS
# Y's li (x 0.605 to 0.855) to the next cell's A (x 0.105 to 0.435) at the
# height of A's pin, through the gap between the cell's supply contacts,
# 0.17 um clear of them above and below
for {set k 0} {$k < $stages - 1} {incr k} {
    set x [expr {$tap_width + $k * $pitch}]
    A li [expr {$x + 0.605}] 1.075 [expr {$x + $pitch + 0.435}] 1.325
    name li [expr {$x + 1.2}] 1.2 n[expr {$k + 1}]
}

# WRAP
set xa [expr {$tap_width + 0.27}]
set xy [expr {$tap_width + ($stages - 1) * $pitch + 0.73}]
foreach x [list $xa $xy] {
    A mcon [expr {$x - 0.085}] 1.115 [expr {$x + 0.085}] 1.285
}
A m1 [expr {$xa - 0.145}] 1.085 [expr {$xy + 0.145}] 1.315

# PORTS
# the rails again in the top cell, which holds the pins' labels
set xe [expr {$xr + $tap_width}]
A m1 0 -0.24 $xe 0.24
A m1 0 2.48 $xe 2.96
pin metal1 [expr {($xa + $xy) / 2.0}] 1.2 OUT
pin metal1 [expr {$xe / 2.0}] 2.72 VDD
pin metal1 [expr {$xe / 2.0}] 0 VSS

select top cell
file mkdir build/layout
gds write build/layout/kit_ring.gds
