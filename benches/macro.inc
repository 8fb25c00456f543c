* natwakeflash macro in its bench

* outputs loaded by the host's flip-flops
xmacro vinp vinn refp refn clk pd trim0 trim1 trim2 trim3 dout4 dout3 dout2 dout1 dout0 valid
+ vdda vssa vddd vssd natwakeflash
cdout4 dout4 0 5f
cdout3 dout3 0 5f
cdout2 dout2 0 5f
cdout1 dout1 0 5f
cdout0 dout0 0 5f
cvalid valid 0 5f
