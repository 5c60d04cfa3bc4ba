* sensor: 70 fF with 1 nA of leakage
.subckt sensor_diode cathode vss
csensor cathode vss 70f
ileak cathode vss 1n
.ends

* injection capacitor and a copy of it for the ac calibration
.subckt injector inj sensor cal vss
xcinj inj sensor cap_cmim w=1.78u l=1.78u ; 5 fF with its edge
xccal cal vss cap_cmim w=1.78u l=1.78u
.ends

* enable driven the way the sequencer's output cells drive it
.subckt enable_drive en enb level vdd vss
xbuf en level vdd vss sg13g2_buf_2
xinv enb level vdd vss sg13g2_inv_1
.ends

* static wake_count word, each bit through 1 kohm
.subckt wake_word w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 vss params: word=1600 high=1.2
vb11 s11 vss {high*(floor(word/2048)-2*floor(word/4096))}
vb10 s10 vss {high*(floor(word/1024)-2*floor(word/2048))}
vb9 s9 vss {high*(floor(word/512)-2*floor(word/1024))}
vb8 s8 vss {high*(floor(word/256)-2*floor(word/512))}
vb7 s7 vss {high*(floor(word/128)-2*floor(word/256))}
vb6 s6 vss {high*(floor(word/64)-2*floor(word/128))}
vb5 s5 vss {high*(floor(word/32)-2*floor(word/64))}
vb4 s4 vss {high*(floor(word/16)-2*floor(word/32))}
vb3 s3 vss {high*(floor(word/8)-2*floor(word/16))}
vb2 s2 vss {high*(floor(word/4)-2*floor(word/8))}
vb1 s1 vss {high*(floor(word/2)-2*floor(word/4))}
vb0 s0 vss {high*(word-2*floor(word/2))}
rb11 s11 w11 1k
rb10 s10 w10 1k
rb9 s9 w9 1k
rb8 s8 w8 1k
rb7 s7 w7 1k
rb6 s6 w6 1k
rb5 s5 w5 1k
rb4 s4 w4 1k
rb3 s3 w3 1k
rb2 s2 w2 1k
rb1 s1 w1 1k
rb0 s0 w0 1k
.ends

* static trim word, sign and magnitude, each bit through 1 kohm
.subckt trim_word t4 t3 t2 t1 t0 vss params: code=0 high=1.2
vt4 s4 vss {high*(code < 0 ? 1 : 0)}
vt3 s3 vss {high*(floor(abs(code)/8)-2*floor(abs(code)/16))}
vt2 s2 vss {high*(floor(abs(code)/4)-2*floor(abs(code)/8))}
vt1 s1 vss {high*(floor(abs(code)/2)-2*floor(abs(code)/4))}
vt0 s0 vss {high*(abs(code)-2*floor(abs(code)/2))}
rt4 s4 t4 1k
rt3 s3 t3 1k
rt2 s2 t2 1k
rt1 s1 t1 1k
rt0 s0 t0 1k
.ends

* trim inputs decoded the way necpix decodes them for the analog macro
.subckt trim_drive raise3 raise2 raise1 raise0 lower3 lower2 lower1 lower0 t4 t3 t2 t1 t0 vdd vss
xpositive positive t4 vdd vss sg13g2_inv_1
xr3 raise3 t3 positive vdd vss sg13g2_and2_1
xr2 raise2 t2 positive vdd vss sg13g2_and2_1
xr1 raise1 t1 positive vdd vss sg13g2_and2_1
xr0 raise0 t0 positive vdd vss sg13g2_and2_1
xl3 lower3 t3 t4 vdd vss sg13g2_and2_1
xl2 lower2 t2 t4 vdd vss sg13g2_and2_1
xl1 lower1 t1 t4 vdd vss sg13g2_and2_1
xl0 lower0 t0 t4 vdd vss sg13g2_and2_1
.ends
