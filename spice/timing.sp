* Self-timed access chain
.subckt timing ACT WE PREB WLEN SAE WEN NBLF DONE VDD VSS

* delay units of two skewed inverters, about 0.5 ns each at ss 0.9 V
* Only the devices that carry the rising access edge are long, so the chain clears in a
* few hundred picoseconds after DONE and the next access can start.
XU1P m1 ACT VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ short, carries the clearing edge
XU1N m1 ACT VSS VSS sg13_lv_nmos w=0.15u l=0.5u $ long channel sets the delay, not a capacitor
XU1Q t1 m1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XU1M t1 m1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XU2P m2 t1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XU2N m2 t1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XU2Q t2 m2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XU2M t2 m2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XU3P m3 t2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XU3N m3 t2 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XU3Q t3 m3 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XU3M t3 m3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XU4P m4 t3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XU4N m4 t3 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XU4Q t4 m4 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XU4M t4 m4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XU5P m5 t4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XU5N m5 t4 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XU5Q t5 m5 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XU5M t5 m5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XU6P m6 t5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XU6N m6 t5 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XU6Q t6 m6 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XU6M t6 m6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XU7P m7 t6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XU7N m7 t6 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XU7Q t7 m7 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XU7M t7 m7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XU8P m8 t7 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XU8N m8 t7 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XU8Q t8 m8 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XU8M t8 m8 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* parallel clear
* Each unit's middle node is pulled up as soon as ACT falls, so the units clear together and
* t8 falls about 0.9 ns after ACT at ss 0.9 V.
XCL2 m2 ACT VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ outruns the 0.5 um pull-down still on
XCL3 m3 ACT VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCL4 m4 ACT VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCL5 m5 ACT VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCL6 m6 ACT VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCL7 m7 ACT VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCL8 m8 ACT VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* write select, inverse for the gates below
XWBP web WE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XWBN web WE VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* precharge off for the whole access and until the write driver lets go, also the busy flag
XPR1P preb1 ACT pr1 VDD sg13_lv_pmos w=2.4u l=0.13u $ NOR(ACT, WEN), series pair at twice the single width
XPR1Q pr1 WEN VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XPR1N preb1 ACT VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPR1M preb1 WEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPR2P PREB preb1 VDD VDD sg13_lv_pmos w=3u l=0.13u $ 16 precharge blocks and the decoder, about 60 fF
XPR2N PREB preb1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* driver enable three light stages behind ACT, so that WE has settled
XPR3P actb ACT VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPR3N actb ACT VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPR5P acta actb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPR5N acta actb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPR4P prebn acta VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPR4N prebn acta VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XWE1 wen1 prebn VDD VDD sg13_lv_pmos w=1u l=0.13u $ NOR(prebn, web), series pair
XWE2 wen0 web wen1 VDD sg13_lv_pmos w=1u l=0.13u
XWE3 wen0 prebn VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XWE4 wen0 web VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XWE5 wen0b wen0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XWE6 wen0b wen0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XWE7 WEN wen0b VDD VDD sg13_lv_pmos w=2u l=0.13u $ 8 write drivers and the write mux decode
XWE8 WEN wen0b VSS VSS sg13_lv_nmos w=1u l=0.13u

* word line from t1 to t4 on a read and from t3 to t6 on a write
* The write word line starts two units late, so that the line is at VSS and the kick has
* fallen before it rises, and it stays open as long as a read's.
XRX1 rdx t4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ fast inverse of t4, the slow m5 would add half a unit
XRX2 rdx t4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XWX1 wrx t6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ fast inverse of t6
XWX2 wrx t6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XWR1 rdw t1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ NAND(t1, rdx, web), the read's window
XWR2 rdw rdx VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XWR3 rdw web VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XWR4 rdw t1 rw1 VSS sg13_lv_nmos w=0.45u l=0.13u
XWR5 rw1 rdx rw2 VSS sg13_lv_nmos w=0.45u l=0.13u
XWR6 rw2 web VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XWW1 wrw t3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ NAND(t3, wrx, WE), the write's window
XWW2 wrw wrx VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XWW3 wrw WE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XWW4 wrw t3 ww1 VSS sg13_lv_nmos w=0.45u l=0.13u
XWW5 ww1 wrx ww2 VSS sg13_lv_nmos w=0.45u l=0.13u
XWW6 ww2 WE VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XWL1 WLEN rdw VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ NAND of the two windows drives four predecoder gates
XWL2 WLEN wrw VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XWL3 WLEN rdw wl1 VSS sg13_lv_nmos w=1.2u l=0.13u $ series pair, twice the single width
XWL4 wl1 wrw VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* sense enable from t4 on a read
* SAE waits for m5, one chain unit later than m4, because from m4 the split at SAE was
* 76 mV at ss_cold, 0.90 V, under the 100 mV sense margin.
XSA1 sa1 m5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ NOR(m5, WE), series pair
XSA2 sae0 WE sa1 VDD sg13_lv_pmos w=0.6u l=0.13u
XSA3 sae0 m5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XSA4 sae0 WE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XSA5 sae0b sae0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSA6 sae0b sae0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XSA7 SAE sae0b VDD VDD sg13_lv_pmos w=2u l=0.13u $ 8 sense amplifier tails
XSA8 SAE sae0b VSS VSS sg13_lv_nmos w=1u l=0.13u

* kick from t2 to t8 on a write
* t2 leaves the line a unit and a half from the driver enable to reach VSS before the clamp
* opens, and the plate then falls a unit before the word line rises. The decoder takes about
* 1.5 ns at ss 0.9 V to close a word line after t6, so the kick lasts to t8 and the clamp
* closes after the word line has fallen.
XNB1 nblfb t2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ NAND(t2, doneb, WE)
XNB2 nblfb doneb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNB3 nblfb WE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNB4 nblfb t2 nb1 VSS sg13_lv_nmos w=0.45u l=0.13u
XNB5 nb1 doneb nb2 VSS sg13_lv_nmos w=0.45u l=0.13u
XNB6 nb2 WE VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XNB7 NBLF nblfb VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ 8 clamp-gate inverters
XNB8 NBLF nblfb VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* end of access
XDN1 doneb t8 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XDN2 doneb t8 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XDN3 DONE doneb VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XDN4 DONE doneb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends timing
