* Sparo bench drive
* Pins are driven from the host rail vdrive through 1 kohm with 5 ns edges. The codes are integers
* (ptat_code, ctat_code, value_code) split into bits here.

.param ptat_code=4
.param ctat_code=4
.param value_code=32
.param ten=1u
.param tclk=1u
.param clock_on=1
.param en_resistance=1k

* Bit k of an integer code
.func code_bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}

* Enable and clock
* The clock rises at 0.5 us and every tclk after, and en rises between two edges, so cycle 0 of
* frame 0 starts at a fixed clock edge at every corner.
ven en_drive 0 pwl(0 0 {ten} 0 {ten+5n} {vdrive})
ren en_drive en {en_resistance}
vclk clk_drive 0 pulse(0 {vdrive*clock_on} 0.5u 5n 5n 495n {tclk})
rclk clk_drive clk 1k

* Codes
vptat2 ptat2_drive 0 {vdrive*code_bit(ptat_code, 2)}
vptat1 ptat1_drive 0 {vdrive*code_bit(ptat_code, 1)}
vptat0 ptat0_drive 0 {vdrive*code_bit(ptat_code, 0)}
rptat2 ptat2_drive ptat2 1k
rptat1 ptat1_drive ptat1 1k
rptat0 ptat0_drive ptat0 1k
vctat2 ctat2_drive 0 {vdrive*code_bit(ctat_code, 2)}
vctat1 ctat1_drive 0 {vdrive*code_bit(ctat_code, 1)}
vctat0 ctat0_drive 0 {vdrive*code_bit(ctat_code, 0)}
rctat2 ctat2_drive ctat2 1k
rctat1 ctat1_drive ctat1 1k
rctat0 ctat0_drive ctat0 1k
vvalue5 value5_drive 0 {vdrive*code_bit(value_code, 5)}
vvalue4 value4_drive 0 {vdrive*code_bit(value_code, 4)}
vvalue3 value3_drive 0 {vdrive*code_bit(value_code, 3)}
vvalue2 value2_drive 0 {vdrive*code_bit(value_code, 2)}
vvalue1 value1_drive 0 {vdrive*code_bit(value_code, 1)}
vvalue0 value0_drive 0 {vdrive*code_bit(value_code, 0)}
rvalue5 value5_drive value5 1k
rvalue4 value4_drive value4 1k
rvalue3 value3_drive value3 1k
rvalue2 value2_drive value2 1k
rvalue1 value1_drive value1 1k
rvalue0 value0_drive value0 1k

* Device under test
xdut vdd 0 en clk ptat2 ptat1 ptat0 ctat2 ctat1 ctat0 value5 value4 value3 value2 value1 value0
+ vref ready sparo
