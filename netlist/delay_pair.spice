* ------------------------------------------------------------------------------
* delay_pair.spice  Forward and return delay cells with enable decode
* ------------------------------------------------------------------------------
.subckt delay_pair FIN FOUT RIN ROUT ACT TURN SENS VDD VSS

* forward cell: D0 when ACT, else D1 tied low
xf   FIN VSS FOUT f_en0n f_enb0n f_en0s f_enb0s f_ab ACT VSS VDD VDD VSS delay_cell

* return cell: D1 (the turn) when TURN, else D0
xr   RIN FOUT ROUT r_en0n r_enb0n r_en0s r_enb0s r_en1n r_enb1n r_en1s r_enb1s VDD VSS delay_cell

* forward decode
xg1  SENS    f_sb            VDD VSS decode_inverter
xg2  ACT     f_ab            VDD VSS decode_inverter
xg3  ACT     f_sb   f_enb0n  VDD VSS decode_nand
xg4  f_enb0n f_en0n          VDD VSS decode_inverter
xg5  ACT     SENS   f_enb0s  VDD VSS decode_nand
xg6  f_enb0s f_en0s          VDD VSS decode_inverter

* return decode
xh0  SENS    r_sb            VDD VSS decode_inverter
xh1  TURN    r_tb            VDD VSS decode_inverter
xh2  r_tb    r_sb   r_enb0n  VDD VSS decode_nand
xh3  r_enb0n r_en0n          VDD VSS decode_inverter
xh4  r_tb    SENS   r_enb0s  VDD VSS decode_nand
xh5  r_enb0s r_en0s          VDD VSS decode_inverter
xh6  TURN    r_sb   r_enb1n  VDD VSS decode_nand
xh7  r_enb1n r_en1n          VDD VSS decode_inverter
xh8  TURN    SENS   r_enb1s  VDD VSS decode_nand
xh9  r_enb1s r_en1s          VDD VSS decode_inverter
.ends
