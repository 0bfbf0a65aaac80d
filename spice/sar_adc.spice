* sar_adc: 10-bit 1 MS/s differential SAR ADC with a multisection capacitive DAC
.include ../build/netlists/bootstrap_switch.spice
.include sampling_switch.spice
.include ../build/netlists/cdac_array.spice
.include ../build/netlists/dac_driver.spice
.include ../build/netlists/bias_gen.spice
.include ../build/netlists/sar_logic.spice
.include comparator.spice

.subckt sar_adc vinp vinn vref vdda vssa vddd vssd clk start rst_n pd
+ data[9] data[8] data[7] data[6] data[5] data[4] data[3] data[2] data[1] data[0] done
*.PININFO vinp:I vinn:I vref:B vdda:B vssa:B vddd:B vssd:B clk:I start:I rst_n:I pd:I
*.PININFO data[9]:O data[8]:O data[7]:O data[6]:O data[5]:O data[4]:O data[3]:O data[2]:O data[1]:O data[0]:O done:O

* sampling
xsample_p vinp top_p sample sample_b rejoin vdda vssa sampling_switch
xsample_n vinn top_n sample sample_b rejoin vdda vssa sampling_switch

* arrays and their drivers
xarray top_p top_n
+ bot_p[9] bot_p[8] bot_p[7] bot_p[6] bot_p[5] bot_p[4] bot_p[3] bot_p[2] bot_p[1] bot_p[0]
+ bot_n[9] bot_n[8] bot_n[7] bot_n[6] bot_n[5] bot_n[4] bot_n[3] bot_n[2] bot_n[1] bot_n[0]
+ vssa cdac_array
xdriver_p
+ dac_p[9] dac_p[8] dac_p[7] dac_p[6] dac_p[5] dac_p[4] dac_p[3] dac_p[2] dac_p[1] dac_p[0]
+ bot_p[9] bot_p[8] bot_p[7] bot_p[6] bot_p[5] bot_p[4] bot_p[3] bot_p[2] bot_p[1] bot_p[0]
+ vref vssa dac_driver
xdriver_n
+ dac_n[9] dac_n[8] dac_n[7] dac_n[6] dac_n[5] dac_n[4] dac_n[3] dac_n[2] dac_n[1] dac_n[0]
+ bot_n[9] bot_n[8] bot_n[7] bot_n[6] bot_n[5] bot_n[4] bot_n[3] bot_n[2] bot_n[1] bot_n[0]
+ vref vssa dac_driver

* comparator and its bias
xbias ibias pd vdda vssa bias_gen
xcomparator top_p top_n ibias latch_clk sample rejoin compare pd cmp_p cmp_n vdda vssa comparator

* conversion control
xlogic clk start rst_n pd cmp_p cmp_n sample sample_b rejoin compare
+ dac_p[9] dac_p[8] dac_p[7] dac_p[6] dac_p[5] dac_p[4] dac_p[3] dac_p[2] dac_p[1] dac_p[0]
+ dac_n[9] dac_n[8] dac_n[7] dac_n[6] dac_n[5] dac_n[4] dac_n[3] dac_n[2] dac_n[1] dac_n[0]
+ latch_clk data[9] data[8] data[7] data[6] data[5] data[4] data[3] data[2] data[1] data[0] done
+ vddd vssd sar_logic
.ends sar_adc
