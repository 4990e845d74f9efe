* Bench harness for the whole oscillator: pins, sources and loads
* Set .param code, tm, cb and rng in the deck before this file is included.
.include cells/siaquad.spice
.include cells/dac.spice
.include build/digital/fout_divider.spice

* supply
vdd vdd 0 {vdd}

* EN rises at 1 us; every pin through 100 ohm with 2 ns edges
ven en_src 0 pwl(0 0 1u 0 1.002u {vdd})
ren en_src en 100
vtm tm_src 0 pwl(0 0 0.5u 0 0.502u {vdd*tm})
rtm tm_src tm 100
vd0 d0_src 0 {vdd*(floor(code/1)-2*floor(code/2))}
vd1 d1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd2 d2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd3 d3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd4 d4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
vd5 d5_src 0 {vdd*(floor(code/32)-2*floor(code/64))}
rd0 d0_src d0 100
rd1 d1_src d1 100
rd2 d2_src d2 100
rd3 d3_src d3 100
rd4 d4_src d4 100
rd5 d5_src d5 100
vcb0 cb0_src 0 {vdd*(floor(cb/1)-2*floor(cb/2))}
vcb1 cb1_src 0 {vdd*(floor(cb/2)-2*floor(cb/4))}
vrng rng_src 0 {vdd*rng}
rcb0 cb0_src cb0 100
rcb1 cb1_src cb1 100
rrng rng_src rng 100

* bench current 10 uA through 10 Mohm || 1 pF
iref 0 iref 10u
rsrc iref 0 10Meg
csrc iref 0 1p

xdut vdd 0 iref en tm d0 d1 d2 d3 d4 d5 cb0 cb1 rng vo1 vo2 fout siaquad

* loads
cvo1 vo1 0 0.2p
cvo2 vo2 0 0.2p
cfout fout 0 5p
