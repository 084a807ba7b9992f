* vouchop analog top, the amplifier with its OTA input joints closed
.subckt vouchop inp inn outp outn vocm ib clk_chop cal bal strobe
+ trim5 trim4 trim3 trim2 trim1 trim0 trimh rrl cmp pok vdd vss
xamp inp inn outp outn vocm ib clk_chop cal bal strobe
+ trim5 trim4 trim3 trim2 trim1 trim0 trimh rrl cmp pok gp gp gn gn vdd vss vouchop_amp
.ends vouchop
