* hbt_dut: one npn13G2 (Nx = 1) with the substrate brought out
.subckt hbt_dut c b e s
xq1 c b e s npn13G2 Nx=1
.ends hbt_dut
