* two 2 kohm resistors and a fully-on 5 V nfet, for the noise summary
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
iin 0 out dc 0 ac 1
r1 out 0 2k
r2 out 0 2k
xsw out sw 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
vsw sw 0 3.3
.control
set num_threads=1
set sqrnoise
op
noise v(out) iin dec 20 1 10k 1
setplot noise2
print all
.endc
.end
