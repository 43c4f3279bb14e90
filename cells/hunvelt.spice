* hunvelt: hv_afe with the hv_sar logic co-simulated in Icarus

* Icarus opens the vvp file (iverilog on rtl/hv_sar.sv) relative to the run
* folder. ngspice lowercases this path, so the command benches copy the image
* into the run folder and name it there.
.model hv_sar_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hv_sar.vvp"]

* Thresholds at half of vdig with no band, because an unknown on clk would
* count as an edge in the Verilog.
.model hv_sar_in adc_bridge in_low={vdig/2} in_high={vdig/2}
.model hv_sar_out dac_bridge out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=1n t_fall=1n

.subckt hunvelt vdda vdig vss clk rst_n cal_req trim_load trim_code5 trim_code4 trim_code3
+ trim_code2 trim_code1 trim_code0 trim_half vmid vout done code5 code4 code3 code2 code1 code0 half
+ fd voutn pair ena

* pin buffers
xbclk clk vss vss vdig vdig clk_buf sky130_fd_sc_hd__buf_2
xbrst rst_n vss vss vdig vdig rst_n_buf sky130_fd_sc_hd__buf_2
xbcal cal_req vss vss vdig vdig cal_req_buf sky130_fd_sc_hd__buf_2
xbtrim trim_load vss vss vdig vdig trim_load_buf sky130_fd_sc_hd__buf_2
xbtc5 trim_code5 vss vss vdig vdig trim_code5_buf sky130_fd_sc_hd__buf_2
xbtc4 trim_code4 vss vss vdig vdig trim_code4_buf sky130_fd_sc_hd__buf_2
xbtc3 trim_code3 vss vss vdig vdig trim_code3_buf sky130_fd_sc_hd__buf_2
xbtc2 trim_code2 vss vss vdig vdig trim_code2_buf sky130_fd_sc_hd__buf_2
xbtc1 trim_code1 vss vss vdig vdig trim_code1_buf sky130_fd_sc_hd__buf_2
xbtc0 trim_code0 vss vss vdig vdig trim_code0_buf sky130_fd_sc_hd__buf_2
xbth trim_half vss vss vdig vdig trim_half_buf sky130_fd_sc_hd__buf_2
xbcmp cmp vss vss vdig vdig cmp_buf sky130_fd_sc_hd__buf_2
xbfd fd vss vss vdig vdig fd_buf sky130_fd_sc_hd__buf_2
xbpair pair vss vss vdig vdig pair_buf sky130_fd_sc_hd__buf_2
xbena ena vss vss vdig vdig ena_buf sky130_fd_sc_hd__buf_2

* into the logic, in hv_sar's port order
ain [clk_buf rst_n_buf cal_req_buf cmp_buf trim_load_buf trim_code5_buf trim_code4_buf
+ trim_code3_buf trim_code2_buf trim_code1_buf trim_code0_buf trim_half_buf fd_buf pair_buf ena_buf]
+ [d_clk d_rst_n d_cal_req d_cmp d_trim_load d_trim_code5 d_trim_code4 d_trim_code3
+ d_trim_code2 d_trim_code1 d_trim_code0 d_trim_half d_fd d_pair d_ena] hv_sar_in

asar [d_clk d_rst_n d_cal_req d_cmp d_trim_load d_trim_code5 d_trim_code4 d_trim_code3
+ d_trim_code2 d_trim_code1 d_trim_code0 d_trim_half d_fd d_pair d_ena]
+ [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_half d_strobe d_done d_fd_sel d_pair_sel
+ d_ena_sel d_connect] hv_sar_cosim

aout [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_half d_strobe d_done d_fd_sel d_pair_sel
+ d_ena_sel d_connect]
+ [sar_code5 sar_code4 sar_code3 sar_code2 sar_code1 sar_code0 sar_half sar_strobe sar_done
+ sar_fd_sel sar_pair_sel sar_ena_sel sar_connect] hv_sar_out

* drivers into hv_afe
xdstb sar_strobe vss vss vdig vdig strobe sky130_fd_sc_hd__buf_2
xdsgn sar_code5 vss vss vdig vdig sign sky130_fd_sc_hd__buf_2
xdm4 sar_code4 vss vss vdig vdig mag4 sky130_fd_sc_hd__buf_2
xdm3 sar_code3 vss vss vdig vdig mag3 sky130_fd_sc_hd__buf_2
xdm2 sar_code2 vss vss vdig vdig mag2 sky130_fd_sc_hd__buf_2
xdm1 sar_code1 vss vss vdig vdig mag1 sky130_fd_sc_hd__buf_2
xdm0 sar_code0 vss vss vdig vdig mag0 sky130_fd_sc_hd__buf_2
xdhalf sar_half vss vss vdig vdig half_unit sky130_fd_sc_hd__buf_2
* the output switches close on connect, which at a wake comes before done
xdconn sar_connect vss vss vdig vdig connected sky130_fd_sc_hd__buf_2
xdfd sar_fd_sel vss vss vdig vdig fd_mode sky130_fd_sc_hd__buf_2
xdpair sar_pair_sel vss vss vdig vdig pair_mode sky130_fd_sc_hd__buf_2
xdena sar_ena_sel vss vss vdig vdig ena_mode sky130_fd_sc_hd__buf_2
* voutn's switch closes on connect in differential mode only; in single-ended mode voutn floats
xddfd sar_connect sar_fd_sel vss vss vdig vdig connected_fd sky130_fd_sc_hd__and2_1

* output pins, buffered apart from hv_afe so the pin load stays off the level shifters
xodone sar_done vss vss vdig vdig done sky130_fd_sc_hd__buf_2
xoc5 sar_code5 vss vss vdig vdig code5 sky130_fd_sc_hd__buf_2
xoc4 sar_code4 vss vss vdig vdig code4 sky130_fd_sc_hd__buf_2
xoc3 sar_code3 vss vss vdig vdig code3 sky130_fd_sc_hd__buf_2
xoc2 sar_code2 vss vss vdig vdig code2 sky130_fd_sc_hd__buf_2
xoc1 sar_code1 vss vss vdig vdig code1 sky130_fd_sc_hd__buf_2
xoc0 sar_code0 vss vss vdig vdig code0 sky130_fd_sc_hd__buf_2
xohalf sar_half vss vss vdig vdig half sky130_fd_sc_hd__buf_2

xafe vdda vdig vss vmid strobe sign mag4 mag3 mag2 mag1 mag0 half_unit connected cmp vout
+ fd_mode connected_fd voutn pair_mode ena_mode hv_afe
.ends
