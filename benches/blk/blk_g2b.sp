* blk_g2b: dg_g2b driven by latch-like gates and loaded by one gate per output
* ==========================================================================
*  blk_g2b.sp   Gray to binary delay and code check
* ==========================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/blocks/dg_g2b.spice

VVDDP  VDDP  0  {vdd}

* Gray codes, one every 2 ns
* Each bit toggles alone from 00 and from FF, and the mixed codes drive
* every XOR gate through all four input states.
VG0    GS0   0  pwl(0 {vdd} 30n {vdd} 30.05n 0 32n 0 32.05n {vdd} 34n {vdd} 34.05n 0 40n 0
+                40.05n {vdd} 42n {vdd} 42.05n 0 50n 0 50.05n {vdd} 52n {vdd} 52.05n 0 54n 0
+                54.05n {vdd} 56n {vdd} 56.05n 0 58n 0 58.05n {vdd} 62n {vdd} 62.05n 0 64n 0
+                64.05n {vdd} 66n {vdd} 66.05n 0 68n 0 68.05n {vdd})
VG1    GS1   0  pwl(0 {vdd} 26n {vdd} 26.05n 0 28n 0 28.05n {vdd} 34n {vdd} 34.05n 0 44n 0
+                44.05n {vdd} 46n {vdd} 46.05n 0 48n 0 48.05n {vdd} 50n {vdd} 50.05n 0 54n 0
+                54.05n {vdd} 56n {vdd} 56.05n 0 58n 0 58.05n {vdd} 60n {vdd} 60.05n 0 62n 0
+                62.05n {vdd} 66n {vdd} 66.05n 0 68n 0 68.05n {vdd})
VG2    GS2   0  pwl(0 {vdd} 22n {vdd} 22.05n 0 24n 0 24.05n {vdd} 34n {vdd} 34.05n 0 50n 0
+                50.05n {vdd} 54n {vdd} 54.05n 0 58n 0 58.05n {vdd} 60n {vdd} 60.05n 0 62n 0
+                62.05n {vdd} 64n {vdd} 64.05n 0 66n 0 66.05n {vdd})
VG3    GS3   0  pwl(0 {vdd} 18n {vdd} 18.05n 0 20n 0 20.05n {vdd} 34n {vdd} 34.05n 0 48n 0
+                48.05n {vdd} 50n {vdd} 50.05n 0 52n 0 52.05n {vdd} 54n {vdd} 54.05n 0 58n 0
+                58.05n {vdd} 62n {vdd} 62.05n 0 66n 0 66.05n {vdd} 68n {vdd} 68.05n 0 70n 0
+                70.05n {vdd})
VG4    GS4   0  pwl(0 {vdd} 14n {vdd} 14.05n 0 16n 0 16.05n {vdd} 34n {vdd} 34.05n 0 50n 0
+                50.05n {vdd} 52n {vdd} 52.05n 0 54n 0 54.05n {vdd} 58n {vdd} 58.05n 0 62n 0
+                62.05n {vdd} 64n {vdd} 64.05n 0 66n 0 66.05n {vdd} 68n {vdd} 68.05n 0 70n 0
+                70.05n {vdd})
VG5    GS5   0  pwl(0 {vdd} 10n {vdd} 10.05n 0 12n 0 12.05n {vdd} 34n {vdd} 34.05n 0 48n 0
+                48.05n {vdd} 50n {vdd} 50.05n 0 54n 0 54.05n {vdd} 58n {vdd} 58.05n 0 60n 0
+                60.05n {vdd} 62n {vdd} 62.05n 0 66n 0 66.05n {vdd})
VG6    GS6   0  pwl(0 {vdd} 6n {vdd} 6.05n 0 8n 0 8.05n {vdd} 34n {vdd} 34.05n 0 50n 0 50.05n
+                {vdd} 54n {vdd} 54.05n 0 56n 0 56.05n {vdd} 58n {vdd} 58.05n 0 60n 0 60.05n
+                {vdd} 62n {vdd} 62.05n 0 64n 0 64.05n {vdd} 66n {vdd} 66.05n 0 68n 0 68.05n
+                {vdd})
VG7    GS7   0  pwl(0 {vdd} 2n {vdd} 2.05n 0 4n 0 4.05n {vdd} 34n {vdd} 34.05n 0 36n 0 36.05n
+                {vdd} 38n {vdd} 38.05n 0 48n 0 48.05n {vdd} 50n {vdd} 50.05n 0 52n 0 52.05n
+                {vdd} 54n {vdd} 54.05n 0 56n 0 56.05n {vdd} 58n {vdd} 58.05n 0 62n 0 62.05n
+                {vdd} 66n {vdd} 66.05n 0 68n 0 68.05n {vdd})

* inputs from NAND gates as in the sense latch, so each source carries NOT G
XDG0   G0  GS0  VDDP  VDDP  0  sg13g2_nand2_1
XDG1   G1  GS1  VDDP  VDDP  0  sg13g2_nand2_1
XDG2   G2  GS2  VDDP  VDDP  0  sg13g2_nand2_1
XDG3   G3  GS3  VDDP  VDDP  0  sg13g2_nand2_1
XDG4   G4  GS4  VDDP  VDDP  0  sg13g2_nand2_1
XDG5   G5  GS5  VDDP  VDDP  0  sg13g2_nand2_1
XDG6   G6  GS6  VDDP  VDDP  0  sg13g2_nand2_1
XDG7   G7  GS7  VDDP  VDDP  0  sg13g2_nand2_1

* ISO low, as in a read
XDUT   G0 G1 G2 G3 G4 G5 G6 G7 B0 B1 B2 B3 B4 B5 B6 B7 0 VDDP 0 dg_g2b

* one NAND input on each output
XLB0   Y0  B0  VDDP  VDDP  0  sg13g2_nand2_1
XLB1   Y1  B1  VDDP  VDDP  0  sg13g2_nand2_1
XLB2   Y2  B2  VDDP  VDDP  0  sg13g2_nand2_1
XLB3   Y3  B3  VDDP  VDDP  0  sg13g2_nand2_1
XLB4   Y4  B4  VDDP  VDDP  0  sg13g2_nand2_1
XLB5   Y5  B5  VDDP  VDDP  0  sg13g2_nand2_1
XLB6   Y6  B6  VDDP  VDDP  0  sg13g2_nand2_1
XLB7   Y7  B7  VDDP  VDDP  0  sg13g2_nand2_1

.control
set bits = ( 0 1 2 3 4 5 6 7 )
tran 50p 72n
meas tran vsup avg v(vddp) from=0.5n to=1n
let half = vsup/2
let period = 2e-9
compose gray values 0 128 0 64 0 32 0 16 0 8 0 4 0 2 0 1 0 255 127 255 254 255 253 255 85
+ 170 51 204 15 240 150 105 60 195 24 0
compose binary values 0 255 0 127 0 63 0 31 0 15 0 7 0 3 0 1 0 170 85 170 171 170 169 170
+ 102 204 34 136 10 160 228 78 40 130 16 0
let g2b_ns = 0
let g2b_errors = 0
let k = 0
while k < 36
  let tend = (k + 1)*period - 0.05e-9
  let tbeg = k*period
  let tin = tend
  let tout = tbeg
  foreach i $bits
    let w = 2^$i
    let want = floor(binary[k]/w) - 2*floor(binary[k]/(2*w))
    meas tran vb find v(b$i) at=$&tend
    let right = (vb gt half) eq (want gt 0.5)
    if right eq 0
      let g2b_errors = g2b_errors + 1
    end
    if k > 0
      let was = floor(binary[k-1]/w) - 2*floor(binary[k-1]/(2*w))
      let gnow = floor(gray[k]/w) - 2*floor(gray[k]/(2*w))
      let gwas = floor(gray[k-1]/w) - 2*floor(gray[k-1]/(2*w))
      if gnow ne gwas
        meas tran tg when v(g$i)=half cross=1 from=$&tbeg to=$&tend
        let tin = min(tin, tg)
      end

      * a bit that ends wrong, or started wrong, has no settling time to measure
      if want ne was
        if right * right$i
          meas tran tb when v(b$i)=half cross=last from=$&tbeg to=$&tend
          let tout = max(tout, tb)
        end
      end
    end
    let right$i = right
  end
  if k > 0
    let g2b_ns = max(g2b_ns, (tout - tin)*1e9)
  end
  let k = k + 1
end
echo "g2b_ns = $&g2b_ns"
echo "g2b_errors = $&g2b_errors"
echo "g2b_codes = 36"
.endc

.end
