* hv_afe: every analog block of the sensor
.subckt hv_afe vdda vdig vss vmid strobe sign mag4 mag3 mag2 mag1 mag0 half connect cmp vout
+ fd_sel connect_fd voutn pair_sel ena_sel

xbias vdda vss vbp vbn vbd ena_sel_h hv_bias
xcore vdda vss vbp vbd sign_h mag4_h mag3_h mag2_h mag1_h mag0_h half_h vo fd_sel_h von pair_sel_h ena_sel_h hv_core
xsel vdda vss fd_sel_h vmid von inn hv_cmpsel
xcomp vdda vss vbn strobe_h vo inn cmp_h hv_comp
xosw vdda vss connect_h vo vout hv_outsw
* voutn is driven while connect is high in differential mode (connect_fd is connect and fd_sel)
xoswn vdda vss connect_fd_h von voutn hv_outsw

* up shifters, one per bit
xls_strobe vdig vdda vss strobe strobe_h hv_lsup
xls_sign vdig vdda vss sign sign_h hv_lsup
xls_mag4 vdig vdda vss mag4 mag4_h hv_lsup
xls_mag3 vdig vdda vss mag3 mag3_h hv_lsup
xls_mag2 vdig vdda vss mag2 mag2_h hv_lsup
xls_mag1 vdig vdda vss mag1 mag1_h hv_lsup
xls_mag0 vdig vdda vss mag0 mag0_h hv_lsup
xls_half vdig vdda vss half half_h hv_lsup
xls_connect vdig vdda vss connect connect_h hv_lsup
xls_fd vdig vdda vss fd_sel fd_sel_h hv_lsup
xls_connect_fd vdig vdda vss connect_fd connect_fd_h hv_lsup
xls_pair vdig vdda vss pair_sel pair_sel_h hv_lsup
xls_ena vdig vdda vss ena_sel ena_sel_h hv_lsup

* down shifter
xls_cmp vdda vdig vss cmp_h cmp hv_lsdn

.ends hv_afe
