smidge8t footer: FOOTER_ON rising to VVSS below 50 mV, from the fs sleep level with the array's VVSS load
.include blocks/sleep_footer.spice

* Sixteen extracted columns hold 1.83 pF on VVSS, stepped from 476 mV at fs with every
* word 0, the larger of the data patterns (runs/2026-12-26-vvss-capacitance.md).
.param array_vvss=1.83p
.param sleep_level=0.476
.param edge=0.2n

VDD VDD 0 {vdd}

* SLEEP falls from a 100 ps edge into the logic's footer gate, which also drives
* both precharge enables, and the buffer on FOOTER_ON
VSLEEP SLEEP 0 PWL(0 {vdd} {edge} {vdd} {edge+0.1n} 0)
XGATE 0 SLEEP 0 0 VDD VDD FOOTER_GATE sky130_fd_sc_hd__nand2b_2
XPRE FOOTER_GATE VDD 0 0 VDD VDD PRE_N sky130_fd_sc_hd__nand2_4
XWPRE FOOTER_GATE VDD 0 0 VDD VDD WPRE_N sky130_fd_sc_hd__nand2_4
XBUF FOOTER_GATE 0 0 VDD VDD FOOTER_ON sky130_fd_sc_hd__buf_4

XFOOTER FOOTER_ON VVSS VDD 0 sleep_footer
CARRAY VVSS 0 {array_vvss}
.ic v(vvss)={sleep_level}

.tran 1p 2.5n 0 5p

.control
set num_threads=1
save v(vdd) v(footer_on) v(vvss)
run
let half = v(vdd)[0] / 2

* VVSS must start at the sleep level, or the figure measures a shorter swing
meas tran start_level find v(vvss) at=0.2n
let start_ok = abs(start_level - 0.476) lt 0.005
echo "start_ok = $&start_ok"
if start_ok eq 0
  echo "footer: VVSS did not start at the sleep level"
  quit 1
end

meas tran on_at when v(footer_on)=half rise=1
meas tran low_at when v(vvss)=0.05 fall=1
meas tran after max v(vvss) from=$&low_at to=2.5n
let stays_ok = after le 0.05
echo "stays_ok = $&stays_ok"
if stays_ok eq 0
  echo "footer: VVSS rose above 50 mV again"
  quit 1
end

let settle_ns = (low_at - on_at) * 1e9
echo "settle_ns = $&settle_ns"
.endc
.end
