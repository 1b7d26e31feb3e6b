# ------------------------------------------------------------------------------
# tspc_div2_fast.tcl   drawn first TSPC stage of the divide-by-8
# ------------------------------------------------------------------------------
# Run by Magic from build/layout/tspc_div2_fast (make layout). The floorplan is
# that of layout/tspc_div2.tcl; only the widths differ.

# ------------------------------------------------------------------------------
# Device sizes (ip/tspc_div2_fast.sp)
# ------------------------------------------------------------------------------

set cell_name tspc_div2_fast
array set width {
    p1a 3.0   p1b 3.0   n1  0.5
    p2  1.5   n2a 1.2   n2b 1.2
    p3  1.2   n3a 1.0   n3b 1.0
    po  1.5   no  0.75
}

source [file join [file dirname [info script]] tspc_div2.tcl]
