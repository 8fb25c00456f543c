* natwakeflash bench sources

.param trim_code=8 period=5n first_edge=2.5n

* supplies, each its own source so that its current can be read
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vssa vssa 0 0
vssd vssd 0 0

* references from the host's buffer
vrefp refp_source 0 1.25
rrefp refp_source refp 25
vrefn refn_source 0 0.75
rrefn refn_source refn 25

* signal through 50 ohm on each pin; the bench drives inp_source and inn_source
rinp inp_source vinp 50
rinn inn_source vinn 50

* clock through two kit clock buffers from a 50 ps edge, on the host's own supply
vhost vhost 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} {first_edge-25p} 50p 50p {period/2-50p} {period})
xclockbuf1 clock_source 0 0 vhost vhost clock_mid sky130_fd_sc_hd__clkbuf_4
xclockbuf2 clock_mid 0 0 vhost vhost clk sky130_fd_sc_hd__clkbuf_4

* trim code, static
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim2 trim2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vtrim3 trim3 0 {vdd*floor(trim_code/8)}
