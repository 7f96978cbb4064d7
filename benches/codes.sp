amplifier codes bench: gain at each code written through the gain register (d_cosim)
* ---------------------------------------------------------------------------
* codes.sp   register writes and a differential DC step per code
* ---------------------------------------------------------------------------

* -------------------------------------------------------------- conditions --

.param vref  = 1.65

* the codes in the order of writing; each of 0 to 15 once
.param write0  = 0   write1  = 1   write2  = 2   write3  = 3
.param write4  = 4   write5  = 5   write6  = 6   write7  = 7
.param write8  = 8   write9  = 9   write10 = 10  write11 = 11
.param write12 = 12  write13 = 13  write14 = 14  write15 = 15

* Timing: a wake-up write of the first code opens the run, since reset
* leaves PD = 1; each of the 16 writes then opens a slot, the input steps
* tcode after the write and the slot ends tinput after the step. Edges of
* 100 ns, on the sources and the code bridges alike, keep the steps that
* follow each edge few; the data settle before the clock rises.
.param tfirst = 1u
.param tcode  = 3u
.param tinput = 2u
.param tclock = 200n
.param tedge  = 100n
.param tstop  = {tfirst + 17 * (tcode + tinput) + tclock / 2}

* differential input step, about REF
.param vstep = 10m

.csparam write0  = {write0}
.csparam write1  = {write1}
.csparam write2  = {write2}
.csparam write3  = {write3}
.csparam write4  = {write4}
.csparam write5  = {write5}
.csparam write6  = {write6}
.csparam write7  = {write7}
.csparam write8  = {write8}
.csparam write9  = {write9}
.csparam write10 = {write10}
.csparam write11 = {write11}
.csparam write12 = {write12}
.csparam write13 = {write13}
.csparam write14 = {write14}
.csparam write15 = {write15}
.csparam tfirst  = {tfirst}
.csparam tcode   = {tcode}
.csparam tslot   = {tcode + tinput}
.csparam tstop   = {tstop}
.csparam vstep   = {vstep}

* start of slot j after the wake-up slot, and bit k of a code at 3.3 V levels
.func slot(j) {tfirst + (j + 1) * (tcode + tinput)}
.func level(c, k) {3.3 * (floor(c / pow(2, k)) - 2 * floor(c / pow(2, k + 1)))}

* --------------------------------------------------------------- testbench --

VDD   vdd  0    dc {vdd}
VREF  ref  0    dc {vref}
VVC   vc   0    dc {vdd}

* Verilator's flip-flops start at zero and an asynchronous reset acts on an
* edge, so reset is pulsed after the operating point, which is therefore at
* code 0 with PD = 0. The clock pulses once in each slot, tclock after its
* start, so it runs only during the wake-up write and the 16 writes.
VRST  rst_n 0   pwl(0 3.3 {tfirst / 4} 3.3 {tfirst / 4 + tedge} 0 {tfirst / 2} 0 {tfirst / 2 + tedge} 3.3)
VCLK  clk   0   pulse(0 3.3 {tfirst + tclock} {tedge} {tedge} {tclock} {tcode + tinput})
VWE   we    0   dc 3.3
VPDI  pd_in 0   dc 0

* data of each write, set at the start of its slot; the wake-up write takes
* the first code
VD0   d0   0    pwl(0 {level(write0, 0)}
+ {slot(1)}  {level(write0, 0)}  {slot(1)  + tedge} {level(write1, 0)}
+ {slot(2)}  {level(write1, 0)}  {slot(2)  + tedge} {level(write2, 0)}
+ {slot(3)}  {level(write2, 0)}  {slot(3)  + tedge} {level(write3, 0)}
+ {slot(4)}  {level(write3, 0)}  {slot(4)  + tedge} {level(write4, 0)}
+ {slot(5)}  {level(write4, 0)}  {slot(5)  + tedge} {level(write5, 0)}
+ {slot(6)}  {level(write5, 0)}  {slot(6)  + tedge} {level(write6, 0)}
+ {slot(7)}  {level(write6, 0)}  {slot(7)  + tedge} {level(write7, 0)}
+ {slot(8)}  {level(write7, 0)}  {slot(8)  + tedge} {level(write8, 0)}
+ {slot(9)}  {level(write8, 0)}  {slot(9)  + tedge} {level(write9, 0)}
+ {slot(10)} {level(write9, 0)}  {slot(10) + tedge} {level(write10, 0)}
+ {slot(11)} {level(write10, 0)} {slot(11) + tedge} {level(write11, 0)}
+ {slot(12)} {level(write11, 0)} {slot(12) + tedge} {level(write12, 0)}
+ {slot(13)} {level(write12, 0)} {slot(13) + tedge} {level(write13, 0)}
+ {slot(14)} {level(write13, 0)} {slot(14) + tedge} {level(write14, 0)}
+ {slot(15)} {level(write14, 0)} {slot(15) + tedge} {level(write15, 0)})
VD1   d1   0    pwl(0 {level(write0, 1)}
+ {slot(1)}  {level(write0, 1)}  {slot(1)  + tedge} {level(write1, 1)}
+ {slot(2)}  {level(write1, 1)}  {slot(2)  + tedge} {level(write2, 1)}
+ {slot(3)}  {level(write2, 1)}  {slot(3)  + tedge} {level(write3, 1)}
+ {slot(4)}  {level(write3, 1)}  {slot(4)  + tedge} {level(write4, 1)}
+ {slot(5)}  {level(write4, 1)}  {slot(5)  + tedge} {level(write5, 1)}
+ {slot(6)}  {level(write5, 1)}  {slot(6)  + tedge} {level(write6, 1)}
+ {slot(7)}  {level(write6, 1)}  {slot(7)  + tedge} {level(write7, 1)}
+ {slot(8)}  {level(write7, 1)}  {slot(8)  + tedge} {level(write8, 1)}
+ {slot(9)}  {level(write8, 1)}  {slot(9)  + tedge} {level(write9, 1)}
+ {slot(10)} {level(write9, 1)}  {slot(10) + tedge} {level(write10, 1)}
+ {slot(11)} {level(write10, 1)} {slot(11) + tedge} {level(write11, 1)}
+ {slot(12)} {level(write11, 1)} {slot(12) + tedge} {level(write12, 1)}
+ {slot(13)} {level(write12, 1)} {slot(13) + tedge} {level(write13, 1)}
+ {slot(14)} {level(write13, 1)} {slot(14) + tedge} {level(write14, 1)}
+ {slot(15)} {level(write14, 1)} {slot(15) + tedge} {level(write15, 1)})
VD2   d2   0    pwl(0 {level(write0, 2)}
+ {slot(1)}  {level(write0, 2)}  {slot(1)  + tedge} {level(write1, 2)}
+ {slot(2)}  {level(write1, 2)}  {slot(2)  + tedge} {level(write2, 2)}
+ {slot(3)}  {level(write2, 2)}  {slot(3)  + tedge} {level(write3, 2)}
+ {slot(4)}  {level(write3, 2)}  {slot(4)  + tedge} {level(write4, 2)}
+ {slot(5)}  {level(write4, 2)}  {slot(5)  + tedge} {level(write5, 2)}
+ {slot(6)}  {level(write5, 2)}  {slot(6)  + tedge} {level(write6, 2)}
+ {slot(7)}  {level(write6, 2)}  {slot(7)  + tedge} {level(write7, 2)}
+ {slot(8)}  {level(write7, 2)}  {slot(8)  + tedge} {level(write8, 2)}
+ {slot(9)}  {level(write8, 2)}  {slot(9)  + tedge} {level(write9, 2)}
+ {slot(10)} {level(write9, 2)}  {slot(10) + tedge} {level(write10, 2)}
+ {slot(11)} {level(write10, 2)} {slot(11) + tedge} {level(write11, 2)}
+ {slot(12)} {level(write11, 2)} {slot(12) + tedge} {level(write12, 2)}
+ {slot(13)} {level(write12, 2)} {slot(13) + tedge} {level(write13, 2)}
+ {slot(14)} {level(write13, 2)} {slot(14) + tedge} {level(write14, 2)}
+ {slot(15)} {level(write14, 2)} {slot(15) + tedge} {level(write15, 2)})
VD3   d3   0    pwl(0 {level(write0, 3)}
+ {slot(1)}  {level(write0, 3)}  {slot(1)  + tedge} {level(write1, 3)}
+ {slot(2)}  {level(write1, 3)}  {slot(2)  + tedge} {level(write2, 3)}
+ {slot(3)}  {level(write2, 3)}  {slot(3)  + tedge} {level(write3, 3)}
+ {slot(4)}  {level(write3, 3)}  {slot(4)  + tedge} {level(write4, 3)}
+ {slot(5)}  {level(write4, 3)}  {slot(5)  + tedge} {level(write5, 3)}
+ {slot(6)}  {level(write5, 3)}  {slot(6)  + tedge} {level(write6, 3)}
+ {slot(7)}  {level(write6, 3)}  {slot(7)  + tedge} {level(write7, 3)}
+ {slot(8)}  {level(write7, 3)}  {slot(8)  + tedge} {level(write8, 3)}
+ {slot(9)}  {level(write8, 3)}  {slot(9)  + tedge} {level(write9, 3)}
+ {slot(10)} {level(write9, 3)}  {slot(10) + tedge} {level(write10, 3)}
+ {slot(11)} {level(write10, 3)} {slot(11) + tedge} {level(write11, 3)}
+ {slot(12)} {level(write11, 3)} {slot(12) + tedge} {level(write12, 3)}
+ {slot(13)} {level(write12, 3)} {slot(13) + tedge} {level(write13, 3)}
+ {slot(14)} {level(write13, 3)} {slot(14) + tedge} {level(write14, 3)}
+ {slot(15)} {level(write14, 3)} {slot(15) + tedge} {level(write15, 3)})

* The differential input steps once in each slot, tcode after the write, and
* keeps its level through the next write: up in even slots, down in odd ones.
VIP   inp  ref  pulse({-vstep / 4} {vstep / 4} {slot(0) + tcode} {tedge} {tedge} {tcode + tinput - tedge} {2 * (tcode + tinput)})
VIN   inn  ref  pulse({vstep / 4} {-vstep / 4} {slot(0) + tcode} {tedge} {tedge} {tcode + tinput - tedge} {2 * (tcode + tinput)})

CLP   outp 0    1p
CLN   outn 0    1p

XDUT  vdd 0 inp inn outp outn ref vc pd c0 c1 c2 c3 ccia

* ---------------------------------------------------------------- register --

* The port order is that of the Verilog module, each vector most
* significant bit first: clk, rst_n, we, code_in[3:0], pd_in, then
* code[3:0], pd.
AIN   [clk rst_n we d3 d2 d1 d0 pd_in] [clk_d rst_n_d we_d d3_d d2_d d1_d d0_d pd_in_d] adc_3v3
AREG  [clk_d rst_n_d we_d d3_d d2_d d1_d d0_d pd_in_d] [c3_d c2_d c1_d c0_d pd_d] gain_reg
AOUT  [c3_d c2_d c1_d c0_d pd_d] [c3 c2 c1 c0 pd] dac_3v3

.model adc_3v3  adc_bridge(in_low = 1.0 in_high = 2.3)
.model dac_3v3  dac_bridge(out_low = 0 out_high = 3.3 out_undef = 1.65 t_rise = 100n t_fall = 100n)
.model gain_reg d_cosim(simulation = "$ROOT/build/rtl/gain_reg.so")

* ----------------------------------------------------------------- control --

* Direct iteration failed at every operating point of the extracted
* amplifier at tt, and its attempt cost as much as the gmin stepping that
* followed, so each operating point starts with gmin stepping.
.option noopiter

* Gear integration at a largest step of 200 ns, with the charge tolerance
* of the step control at 1e-12 C. On the extracted amplifier at tt the gain
* of each code moved by 0.04 dB at most against the trapezoidal rule at
* steps of 100 ns, 10 ns edges and ngspice's default tolerance, in 56% of
* the time. At steps of 1 us the gains came to depend on the order of
* writing by up to 0.01 dB at code 0.
.option method=gear chgtol=1e-12

.control
set num_threads=1
set numdgt=7

* each of 0 to 15 written once
let written = vector(16) * 0
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code_now = write$j
  if code_now < 0 | code_now > 15 | code_now ne floor(code_now)
    echo "Error: codes: write$j = $&code_now is not a code of 0 to 15"
    quit 1
  end
  let written[code_now] = written[code_now] + 1
end
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let count_now = written[$c]
  if count_now ne 1
    echo "Error: codes: code $c is written $&count_now times; the write list holds each of 0 to 15 once"
    quit 1
  end
end

* the register's shared object, which make rtl builds
set silent_fileio
fopen register $ROOT/build/rtl/gain_reg.so
if $register < 0
  echo "Error: codes: no shared object $ROOT/build/rtl/gain_reg.so; make rtl builds it"
  quit 1
end
fclose $register
unset silent_fileio

tran 100n $&tstop 0 200n
let vd = v(outp) - v(outn)

* Slot j reads the output before and after its input step, which is up in
* even slots and down in odd ones. The gain is the output step over the
* input step with its sign, so an inverted output stops the run at log10.
let gain_by_code = vector(16) * 0
let sign = 1
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let before_at = tfirst + ($j + 1) * tslot + tcode
  let after_at  = tfirst + ($j + 2) * tslot
  meas tran vd_before_$j find vd at = $&before_at
  meas tran vd_after_$j  find vd at = $&after_at
  let code_now = write$j
  let gain_by_code[code_now] = 20 * log10((vd_after_$j - vd_before_$j) / (sign * vstep))
  let sign = -sign
end

* gain of each code, named by the code
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let gain_db_code$c = gain_by_code[$c]
  print gain_db_code$c
end

* least step between adjacent codes, and code 15 less code 0
let steps       = gain_by_code[1,15] - gain_by_code[0,14]
let step_min_db = vecmin(steps)
let span_db     = gain_by_code[15] - gain_by_code[0]
print step_min_db
print span_db
.endc

.end
