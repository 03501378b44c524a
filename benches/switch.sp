* Crehold switch bench

.option num_threads=1

* supplies
vdd vdd 0 {vdd}
vddsw vddsw 0 {vdd}
vss vss 0 0

* phases for the flip-around network
* Hold starts at 10 ns. p1e rises 230 ns later, p2 falls 100 ns after that, and p1 rises 0.5 ns
* after p2. At the sampling instant p1e falls, then p1 0.5 ns and p2 1 ns later.
vp1e p1esrc 0 pulse(0 {vdd} 240n 0.2n 0.2n 269.8n 500n)
vp1eb p1ebsrc 0 pulse({vdd} 0 240n 0.2n 0.2n 269.8n 500n)
vp1 p1src 0 pulse(0 {vdd} 340.5n 0.2n 0.2n 169.8n 500n)
vp1b p1bsrc 0 pulse({vdd} 0 340.5n 0.2n 0.2n 169.8n 500n)
vp2 p2src 0 pulse(0 {vdd} 11n 0.2n 0.2n 328.8n 500n)
vp2b p2bsrc 0 pulse({vdd} 0 11n 0.2n 0.2n 328.8n 500n)

* drive phases through driver resistance
rp1e p1esrc p1e 300
rp1eb p1ebsrc p1eb 300
rp1 p1src p1 300
rp1b p1bsrc p1b 300
rp2 p2src p2 300
rp2b p2bsrc p2b 300

* input through the 1 kOhm source
* Samples are 0.5, 0.5, 1.3, 0.5 and 1.3 V, so steps go both ways across the range.
vin vinsrc 0 pwl(0 0.5 1060n 0.5 1060.2n 1.3 1560n 1.3 1560.2n 0.5 2060n 0.5 2060.2n 1.3)
rin vinsrc vin 1k

* stand in for the OTA output
* vout returns to vcm in the reset and settles on the held sample in hold, so X stays near vcm.
vout voutsrc 0 pwl(0 0.9 511n 0.9 571n 0.5 740n 0.5 800n 0.9 1011n 0.9 1071n 0.5 1240n 0.5
+ 1300n 0.9 1511n 0.9 1571n 1.3 1740n 1.3 1800n 0.9 2011n 0.9 2071n 0.5 2240n 0.5 2300n 0.9)
rout voutsrc vout 1k
cload vout 0 27p

* OTA input gate at X
cota x 0 30f

* device under test
xfa vin x b vout p1e p1eb p1 p1b p2 p2b vddsw vss fliparound

* resistance fixtures
* Each switch sits between a stiff source and the same source plus 10 mV, with its own phases.
* Levels step 0.5, 0.9, 1.3 V over the counted periods while the switch is open.
vfp1e fp1e 0 pulse(0 {vdd} 240n 0.2n 0.2n 269.8n 500n)
vfp1eb fp1eb 0 pulse({vdd} 0 240n 0.2n 0.2n 269.8n 500n)
vfp1 fp1 0 pulse(0 {vdd} 340.5n 0.2n 0.2n 169.8n 500n)
vfp1b fp1b 0 pulse({vdd} 0 340.5n 0.2n 0.2n 169.8n 500n)
vfp2 fp2 0 pulse(0 {vdd} 11n 0.2n 0.2n 328.8n 500n)
vfp2b fp2b 0 pulse({vdd} 0 11n 0.2n 0.2n 328.8n 500n)

* step levels in hold for S_rst and S_in
var ar 0 pwl(0 0.9 1110n 0.9 1120n 0.5 1610n 0.5 1620n 0.9 2110n 0.9 2120n 1.3)
vbr brsrc 0 pwl(0 0.91 1110n 0.91 1120n 0.51 1610n 0.51 1620n 0.91 2110n 0.91 2120n 1.31)
vmrst brsrc br 0
xrst ar br fp1e fp1eb vdd vss bootsw

vai ai 0 pwl(0 0.9 1110n 0.9 1120n 0.5 1610n 0.5 1620n 0.9 2110n 0.9 2120n 1.3)
vbi bisrc 0 pwl(0 0.91 1110n 0.91 1120n 0.51 1610n 0.51 1620n 0.91 2110n 0.91 2120n 1.31)
vmin bisrc bi 0
xin ai bi fp1 fp1b vdd vss bootsw

* step levels in track for S_flip
vaf af 0 pwl(0 0.9 910n 0.9 920n 0.5 1410n 0.5 1420n 0.9 1910n 0.9 1920n 1.3)
vbf bfsrc 0 pwl(0 0.91 910n 0.91 920n 0.51 1410n 0.51 1420n 0.91 1910n 0.91 1920n 1.31)
vmflip bfsrc bf 0
xflip af bf fp2 fp2b vdd vss bootsw

* leakage fixtures
* Open reset switches at both ends of vout against X at vcm.
val1 al1 0 1.3
val2 al2 0 0.5
vbl bl 0 0.9
vml1 bl bl1 0
vml2 bl bl2 0
xleak1 al1 bl1 vss vdd vdd vss bootsw
xleak2 al2 bl2 vss vdd vdd vss bootsw

* save every device terminal for the stress check
.save v(vdd) v(vddsw) v(vss) v(p1e) v(p1eb) v(p1) v(p1b) v(p2) v(p2b) v(vin) v(vout) v(x) v(b)
+ v(fp1e) v(fp1eb) v(fp1) v(fp1b) v(fp2) v(fp2b) v(ar) v(br) v(ai) v(bi) v(af) v(bf) v(al1)
+ v(al2) v(bl1) v(bl2) v(xfa.xsin.g) v(xfa.xsin.top) v(xfa.xsin.bot) v(xfa.xsin.pg)
+ v(xfa.xsin.mid) v(xfa.xsrst.g) v(xfa.xsrst.top) v(xfa.xsrst.bot)
+ v(xfa.xsrst.pg) v(xfa.xsrst.mid) v(xfa.xsflip.g) v(xfa.xsflip.top)
+ v(xfa.xsflip.bot) v(xfa.xsflip.pg) v(xfa.xsflip.mid) v(xrst.g) v(xrst.top)
+ v(xrst.bot) v(xrst.pg) v(xrst.mid) v(xin.g) v(xin.top) v(xin.bot) v(xin.pg)
+ v(xin.mid) v(xflip.g) v(xflip.top) v(xflip.bot) v(xflip.pg) v(xflip.mid)
+ v(xleak1.g) v(xleak1.top) v(xleak1.bot) v(xleak1.pg) v(xleak1.mid)
+ v(xleak2.g) v(xleak2.top) v(xleak2.bot) v(xleak2.pg) v(xleak2.mid)
+ i(vmrst) i(vmin) i(vmflip) i(vml1) i(vml2) i(vddsw) i(vp1) i(vp1b)

.control
tran 0.2n 2510n

* write waveforms for the stress check
write stress.raw

* on-resistance at the end of each closed phase
meas tran irst1 find i(vmrst) at=1509n
meas tran irst2 find i(vmrst) at=2009n
meas tran irst3 find i(vmrst) at=2509n
meas tran iin1 find i(vmin) at=1509n
meas tran iin2 find i(vmin) at=2009n
meas tran iin3 find i(vmin) at=2509n
meas tran iflip1 find i(vmflip) at=1339n
meas tran iflip2 find i(vmflip) at=1839n
meas tran iflip3 find i(vmflip) at=2339n

* boost of every closed switch
let dsin = v(xfa.xsin.g)-v(vin)
let dsrst = v(xfa.xsrst.g)-v(vout)
let dsflip = v(xfa.xsflip.g)-v(vout)
let dfrst = v(xrst.g)-v(ar)
let dfin = v(xin.g)-v(ai)
let dfflip = v(xflip.g)-v(af)
meas tran bsin max dsin from=1010n to=2510n
meas tran bsrst max dsrst from=1010n to=2510n
meas tran bsflip max dsflip from=1010n to=2510n
meas tran bfrst max dfrst from=1010n to=2510n
meas tran bfin max dfin from=1010n to=2510n
meas tran bfflip max dfflip from=1010n to=2510n

* leakage into X of an open reset switch
meas tran ileak1 find i(vml1) at=2500n
meas tran ileak2 find i(vml2) at=2500n

* supply and phase charge over the counted periods
meas tran vddv find v(vdd) at=2500n
meas tran qsw integ i(vddsw) from=1510n to=2510n
meas tran qonrise integ i(vp1) from=1840n to=1850n
meas tran qonbfall integ i(vp1b) from=1840n to=1850n

* turn the current at 10 mV into resistance
let ronrst = 0.01/abs(irst1)
if 0.01/abs(irst2) > ronrst
  let ronrst = 0.01/abs(irst2)
end
if 0.01/abs(irst3) > ronrst
  let ronrst = 0.01/abs(irst3)
end
let ronin = 0.01/abs(iin1)
if 0.01/abs(iin2) > ronin
  let ronin = 0.01/abs(iin2)
end
if 0.01/abs(iin3) > ronin
  let ronin = 0.01/abs(iin3)
end
let ronflip = 0.01/abs(iflip1)
if 0.01/abs(iflip2) > ronflip
  let ronflip = 0.01/abs(iflip2)
end
if 0.01/abs(iflip3) > ronflip
  let ronflip = 0.01/abs(iflip3)
end

* pick the largest boost
let boost = bsin
if bsrst > boost
  let boost = bsrst
end
if bsflip > boost
  let boost = bsflip
end
if bfrst > boost
  let boost = bfrst
end
if bfin > boost
  let boost = bfin
end
if bfflip > boost
  let boost = bfflip
end
let ratio = boost/vddv

* scale the rest to the rows' units
let leak = abs(ileak1)*1e12
if abs(ileak2)*1e12 > leak
  let leak = abs(ileak2)*1e12
end
let idd = -qsw/1u*1e6
let cinon = -qonrise/vddv*1e15
let cinonb = qonbfall/vddv*1e15

echo "ron_rst_ohm = $&ronrst"
echo "ron_in_ohm = $&ronin"
echo "ron_flip_ohm = $&ronflip"
echo "boost_v = $&boost"
echo "boost_ratio = $&ratio"
echo "leak_x_pa = $&leak"
echo "idd_switches_ua = $&idd"
echo "cin_on_ff = $&cinon"
echo "cin_onb_ff = $&cinonb"
.endc

.end
