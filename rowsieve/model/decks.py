# ------------------------------------------------------------------------
# decks.py  block decks of the model, typed out for one corner
# ------------------------------------------------------------------------

from rowsieve.model import netlist
from rowsieve.model.spice import COMPLETION

WORDS = 16
BITS = 16
EDGE = 5e-9
SWEEP = 0.9
SWEEP_STEP = 0.005
COMMON = 0.15
SEARCH_SPAN = 0.08
SEARCH_STEPS = 11
NOISE_START = 1e6

FLOP = ("xq{k}n  qo{k} q{k} 0    0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42\n"
        "xq{k}p  qo{k} q{k} vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26\n")


def n(value):
    return f"{value:.6g}"


def pwl(times, values):
    return "pwl(" + " ".join(f"{n(time)} {n(value)}" for time, value in zip(times, values)) + ")"


def head(title, header, cells):
    return f"* {title}\n.include {header}\n.include {cells}\n\n"


def tail(lines, names):
    prints = "\n".join(f"print {name}" for name in names)
    return f"{lines}\n{prints}\necho {COMPLETION}\n.endc\n.end\n"


def lows(count):
    return " ".join(["lo"] * count)


# ------------------------------------------------------------------------
# periphery: clock to chain input, chain, se buffer, far-end wordline
# ------------------------------------------------------------------------

PERIPHERY = ("clock_s", "chain_s", "se_buffer_s", "wordline_s", "wordline_end_s", "start_s")
WAVES = "periphery_waves.txt"
WAVE_COLUMNS = ("time", "wordline", "se", "pch_b")


def periphery(header, cells, vdd, column):
    se_load = BITS * column.wire_capacitance("se") + netlist.spine_capacitance("se")
    wordline_wire = column.wire_capacitance("wl15")
    text = head("rowsieve periphery timing, control with its delay chain and the row decoder", header, cells)
    text += f"""* supplies
vdd    vdd    0  {n(vdd)}
vbln   bln    0  {n(vdd - 0.2)}

* one rising clock edge, a read of word 15, every input through 1 kOhm
vclk   clk_s  0  pwl(0 0 {n(EDGE - 50e-12)} 0 {n(EDGE + 50e-12)} {n(vdd)})
rclk   clk_s  clk  1k
"""
    for pin, level in (("ten", 0), ("a0", vdd), ("a1", vdd), ("a2", vdd), ("a3", vdd), ("we", 0),
                       ("ta0", 0), ("ta1", 0), ("ta2", 0), ("ta3", 0), ("twe", 0)):
        text += f"v{pin:<5s} {pin}_s 0 {n(level)}\nr{pin:<5s} {pin}_s {pin} 1k\n"
    text += f"""
xctl   clk ten a0 a1 a2 a3 we ta0 ta1 ta2 ta3 twe la0 la1 la2 la3
+      tsel tsel_b ltw ltw_b pch_b wl_en wen se dly_in dly_out rdq vdd 0 rowsieve_control
xdly   dly_in dly_out vdd 0 rowsieve_delay_chain
xdec   la0 la1 la2 la3 wl_en {" ".join(f"wl{j}" for j in range(WORDS))} vdd 0 rowsieve_row_decoder

* se load, 16 amplifiers with the columns' se wire and the spine
cse    se 0 {n(se_load)}

* routes of the timed edges between the blocks
"""
    for net in ("wl_en", "la0", "la1", "la2", "la3", "dly_in", "dly_out"):
        text += f"c{net:<6s} {net} 0 {n(netlist.spine_capacitance(net))}\n"
    for bit in range(BITS):
        text += f"xsa{bit:<3d} vdd bln se sp{bit} sn{bit} vdd 0 rowsieve_sense_amp\n"
    text += "\n* row 15 on its straps, each column's two access gates and wordline wire\n"
    text += "\n".join(netlist.wordline_ladder(15)) + "\n"
    for bit in range(BITS):
        text += f"xwc{bit:<3d} vdd vdd wl15_{bit} vdd 0 rowsieve_bitcell\ncwc{bit:<3d} wl15_{bit} 0 {n(wordline_wire)}\n"
    text += "\n* other rows and the control outputs off the read path, wire only\n"
    for row in range(WORDS - 1):
        text += f"cwl{row:<3d} wl{row} 0 {n(BITS * column.wire_capacitance(f'wl{row}'))}\n"
    for net in ("pch_b", "wen"):
        text += f"c{net:<6s} {net} 0 {n(BITS * column.wire_capacitance(net) + netlist.spine_capacitance(net))}\n"
    for net in ("ltw", "ltw_b", "tsel", "tsel_b"):
        text += f"c{net:<6s} {net} 0 {n(netlist.spine_capacitance(net))}\n"
    text += f"""
.save v(vdd) v(clk) v(dly_in) v(dly_out) v(se) v(wl15_15) v(pch_b)
.tran 10p {n(EDGE + 4e-9)}

.control
run
let half = v(vdd)[0]/2
meas tran m_start when v(dly_in)=$&half rise=1
meas tran m_clock trig v(clk) val=$&half rise=1 targ v(dly_in) val=$&half rise=1
meas tran m_chain trig v(dly_in) val=$&half rise=1 targ v(dly_out) val=$&half rise=1
meas tran m_se trig v(dly_out) val=$&half rise=1 targ v(se) val=$&half rise=1
meas tran m_wordline trig v(dly_in) val=$&half rise=1 targ v(wl15_15) val=$&half rise=1
meas tran m_wordline_end trig v(dly_in) val=$&half rise=1 targ v(wl15_15) val=$&half fall=1
let clock_s = m_clock
let chain_s = m_chain
let se_buffer_s = m_se
let wordline_s = m_wordline
let wordline_end_s = m_wordline_end
let start_s = m_start
set wr_singlescale
set wr_vecnames
wrdata {WAVES} v(wl15_15) v(se) v(pch_b)
"""
    return tail(text, PERIPHERY)


# ------------------------------------------------------------------------
# cell current and bitline charge, extracted column
# ------------------------------------------------------------------------

CELL_TABLE = "bitline_charge.txt"
CELL_COLUMNS = ("time", "line", "falling_blb", "falling_bl")
CELL_NAMES = ("charge_blb_c", "charge_bl_c")
RAMP_START = 12e-9
RAMP_TIME = 2e-9


def cell(header, cells, vdd, column, wordline, window_start, window_end):
    """Cell current over the window with the far-end wordline replayed and
    the lines held at vdd, then the lines' charge on a ramp with every
    wordline low."""
    top = n(vdd)
    bottom = n(vdd - SWEEP)
    text = head("rowsieve cell current and bitline charge, extracted column", header, cells)
    text += f"""* supplies and the replayed wordline
vdd    vdd   0  {top}
vwl    wl    0  {pwl(*wordline)}
rlo    lo    0  1k
rhi    hi    vdd 1k

* the falling line, held at vdd through the read, then ramped
vsw    sw    0  pwl(0 {top} {n(RAMP_START)} {top} {n(RAMP_START + RAMP_TIME)} {bottom})
vfa    sw    fa 0
vfb    sw    fb 0

* a: cell 15 holds q high, so blb falls; b: it holds q low, so bl falls
xcola  {lows(WORDS - 1)} wl vdd fa hi lo lo lo lo opa ona vdd 0 rowsieve_column
xcolb  {lows(WORDS - 1)} wl fb vdd hi lo lo lo lo opb onb vdd 0 rowsieve_column
.ic v(xcola.{column.node(15, 'q')})={top} v(xcola.{column.node(15, 'qb')})=0
.ic v(xcolb.{column.node(15, 'q')})=0 v(xcolb.{column.node(15, 'qb')})={top}

.save v(sw) i(vfa) i(vfb)
.tran 10p {n(RAMP_START + RAMP_TIME + 0.2e-9)}

.control
run
meas tran m_blb integ i(vfa) from={n(min(window_start, window_end))} to={n(max(window_start, window_end))}
meas tran m_bl integ i(vfb) from={n(min(window_start, window_end))} to={n(max(window_start, window_end))}
let charge_blb_c = m_blb
let charge_bl_c = m_bl
set wr_singlescale
set wr_vecnames
wrdata {CELL_TABLE} v(sw) i(vfa) i(vfb)
"""
    return tail(text, CELL_NAMES)


# ------------------------------------------------------------------------
# sense and output timing at three splits, extracted column
# ------------------------------------------------------------------------

def sense_names(count):
    return tuple(f"{kind}{k}" for k in range(1, count + 1) for kind in ("split_v", "sense_s", "output_s"))


def sense(header, cells, vdd, column, pch_b, wordlines, se_waves, stop):
    """pch_b, each wordline and each se are (times, values) replayed from
    the periphery run, one wordline and se a split."""
    top = n(vdd)
    text = head("rowsieve sense and output timing at three splits, extracted column", header, cells)
    text += f"""* Precharge, the far-end wordline and se replay the periphery run. Each
* split moves se and the wordline's fall together, since the chain ends the
* wordline and se follows its fall.

* supplies
vdd    vdd   0  {top}
vddl   vddl  0  {top}
vpch   pch   0  {pwl(*pch_b)}
rlo    lo    0  1k
rhi    hi    vdd 1k

"""
    ics = []
    for k, (wordline, se_wave) in enumerate(zip(wordlines, se_waves), start=1):
        text += f"""* split {k}
vwl{k}   wl{k}  0  {pwl(*wordline)}
vse{k}   se{k}  0  {pwl(*se_wave)}
xcol{k}  {lows(WORDS - 1)} wl{k} bl{k} blb{k} pch lo se{k} wd{k} wdb{k} outp{k} outn{k} vdd 0 rowsieve_column
xio{k}   lo lo lo hi lo hi outp{k} outn{k} wd{k} wdb{k} q{k} lo vdd 0 rowsieve_data_io
cq{k}    q{k} 0 20f
{FLOP.format(k=k)}
"""
        ics.append(f".ic v(xcol{k}.{column.node(15, 'q')})={top} v(xcol{k}.{column.node(15, 'qb')})=0 "
                   f"v(xio{k}.data)=0 v(xio{k}.data_b)={top}")
    count = len(wordlines)
    saves = " ".join(f"v(bl{k}) v(blb{k}) v(se{k}) v(outn{k}) v(q{k})" for k in range(1, count + 1))
    text += "\n".join(ics) + f"\n\n.save v(vdd) {saves}\n.tran 10p {n(stop)}\n\n.control\nrun\nlet half = v(vdd)[0]/2\n"
    for k in range(1, count + 1):
        text += f"""meas tran m_bl{k} find v(bl{k}) when v(se{k})=$&half rise=1
meas tran m_blb{k} find v(blb{k}) when v(se{k})=$&half rise=1
meas tran m_sense{k} trig v(se{k}) val=$&half rise=1 targ v(outn{k}) val=$&half fall=1
meas tran m_output{k} trig v(outn{k}) val=$&half fall=1 targ v(q{k}) val=$&half rise=1
let split_v{k} = m_bl{k} - m_blb{k}
let sense_s{k} = m_sense{k}
let output_s{k} = m_output{k}
"""
    return tail(text, sense_names(count))


# ------------------------------------------------------------------------
# offset: binary search of the input split, device by device
# ------------------------------------------------------------------------

def search(name):
    """Bisect bl - blb for the amplifier's decision, one short transient a step."""
    return f"""let lo = {n(-SEARCH_SPAN)}
let hi = {n(SEARCH_SPAN)}
let step = 0
while step < {SEARCH_STEPS}
  let mid = (lo + hi)/2
  let plus = common + mid/2
  let minus = common - mid/2
  alter vp dc = plus
  alter vn dc = minus
  tran 10p 2n
  let decided = v(outp)[length(v(outp)) - 1] - v(outn)[length(v(outn)) - 1]
  if decided > 0
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let {name} = (lo + hi)/2
"""


def offset_names(devices):
    return ("offset_v",) + tuple(f"{device.name}_{sign}_v" for device in devices for sign in ("plus", "minus"))


def offset(header, cells, vdd, devices, steps):
    text = head("rowsieve sense offset sensitivities, amplifier inside the extracted column", header, cells)
    text += f"""* Each device's threshold is moved by its own kit sigma both ways and the
* input split at which the amplifier changes its decision is bisected.
* Every step starts from the operating point, so no decision is remembered.

* supplies and sense enable
vdd    vdd   0  {n(vdd)}
vse    sed   0  pulse(0 {n(vdd)} 0.5n 100p 100p 2n 10n)
rse    sed   se 1k
rlo    lo    0  1k
rhi    hi    vdd 1k

* bitline pair through 1 kOhm, split set by the search
vp     pd    0  dc {n(vdd - COMMON)}
vn     nd    0  dc {n(vdd - COMMON)}
rp     pd    bl  1k
rn     nd    blb 1k

* column and its output latch, data inputs held low
xcol   {lows(WORDS)} bl blb hi lo se wd wdb outp outn vdd 0 rowsieve_column
xio    lo lo lo hi lo hi outp outn wd wdb q lo vdd 0 rowsieve_data_io
cq     q     0  20f

.save v(outp) v(outn)

.control
let common = {n(vdd - COMMON)}
"""
    # Vectors made before the first analysis live in the constant plot,
    # where every later let updates them. Made after, they would be lost
    # with the plot that was current.
    scalars = ("lo", "hi", "mid", "step", "plus", "minus", "decided", "base") + offset_names(devices)
    text += "".join(f"let {name} = 0\n" for name in scalars)
    text += "\n* nominal\n" + search("offset_v")
    for device, step in zip(devices, steps):
        handle = device.delvto("xcol")
        text += f"\n* {device.name}\nlet base = {handle}\n"
        for sign, shift in (("plus", step), ("minus", -step)):
            text += f"alter {handle} = base + {n(shift)}\n" + search(f"{device.name}_{sign}_v")
        text += f"alter {handle} = base\n"
    return tail(text, offset_names(devices))


# ------------------------------------------------------------------------
# noise of the input pair at its sampling bias, latch held open
# ------------------------------------------------------------------------

def noise(header, cells, vdd, bandwidth):
    top = n(vdd)
    text = head("rowsieve sense noise estimate, input pair at its sampling bias", header, cells)
    text += f"""* se is held high and both latch outputs are held at vdd by sources, so
* the cross-coupled pair cannot regenerate and .noise has a meaning. The
* current into each holding source is the integrated signal, read by a
* noiseless current-controlled source. KLU breaks .noise, hence sparse.
.options sparse

vdd    vdd   0  {top}
vse    se    0  {top}
rlo    lo    0  1k
rhi    hi    vdd 1k
vp     bl    0  dc {n(vdd - COMMON)} ac 1
vn     blb   0  dc {n(vdd - COMMON)}
vhp    hp    0  {top}
vhn    hn    0  {top}
vsp    hp    outp 0
vsn    hn    outn 0
hp     odp   0  vsp 1k
hn     odn   0  vsn 1k
xcol   {lows(WORDS)} bl blb hi lo se lo lo outp outn vdd 0 rowsieve_column

.control
noise v(odp,odn) vp dec 20 {n(NOISE_START)} {n(bandwidth)}
let noise_v = inoise_total
"""
    return tail(text, ("noise_v",))


# ------------------------------------------------------------------------
# macro read: a write and a read of word 15, bit 15 timed
# ------------------------------------------------------------------------

MACRO_NAMES = ("access_s", "clock_s", "chain_s", "se_buffer_s", "wordline_s", "sense_s", "output_s", "split_v")


def pin_wave(first, second, rest, vdd, period=20e-9):
    """rest outside the two access windows, first and second inside them,
    each window from 1.5 ns before its edge to 0.5 ns after."""
    points = ["0", n(rest)]
    for number, level in enumerate((first, second)):
        edge = EDGE + number * period
        points += [n(edge - 1.6e-9), n(rest), n(edge - 1.5e-9), n(level),
                   n(edge + 0.5e-9), n(level), n(edge + 0.6e-9), n(rest)]
    return "pwl(" + " ".join(points) + ")"


def level(bit, vdd):
    return vdd if bit else 0.0


def macro(header, cells, macro_file, vdd):
    period = 20e-9
    read_edge = EDGE + period
    text = head("rowsieve_macro write and read of word 15, bit 15 timed, extracted columns", header, cells)
    text += f""".include {macro_file}

* The first cycle writes ones into word 15 and the second reads them back.
* q15's output latch starts low, so the read raises q15.

* supplies
vvdd   vdd    0  {n(vdd)}
vload  vddl   0  {n(vdd)}

* clock and inputs through 1 kOhm
vclk   clk_s  0  pwl(0 0 {n(EDGE - 50e-12)} 0 {n(EDGE + 50e-12)} {n(vdd)} {n(EDGE + period / 2 - 50e-12)} {n(vdd)} {n(EDGE + period / 2 + 50e-12)} 0 {n(read_edge - 50e-12)} 0 {n(read_edge + 50e-12)} {n(vdd)})
rclk   clk_s  clk 1k
"""
    pins = [("ten", 0, 0, 0)]
    pins += [(f"a{i}", 1, 1, 0) for i in range(4)]
    pins += [("we", 1, 0, 0)]
    pins += [(f"d{i}", 1, 1, 0) for i in range(BITS)]
    pins += [(f"ta{i}", 0, 0, 0) for i in range(4)] + [("twe", 0, 0, 0)]
    pins += [(f"td{i}", 0, 0, 0) for i in range(BITS)]
    for pin, first, second, rest in pins:
        wave = pin_wave(level(first, vdd), level(second, vdd), level(rest, vdd), vdd)
        text += f"v{pin:<5s} {pin}_s 0 {wave}\nr{pin:<5s} {pin}_s {pin} 1k\n"
    ports = " ".join(["clk ten a0 a1 a2 a3 we"] + [f"d{i}" for i in range(BITS)] + ["ta0 ta1 ta2 ta3 twe"]
                     + [f"td{i}" for i in range(BITS)] + [f"q{i}" for i in range(BITS)])
    text += f"\nxm     {ports} vdd 0 rowsieve_macro\n\n* dout loads, 20 fF and a flop input\n"
    for bit in range(BITS):
        text += f"cq{bit:<4d} q{bit} 0 20f\n" + FLOP.format(k=bit)
    text += f"""
.ic v(xm.xio15.data)=0 v(xm.xio15.data_b)={n(vdd)}

* Steps are held to 20 ps, because at 0.1 ns the access reads about 4%
* long and the split 30% high. KLU takes each step about three times
* faster than the sparse solver on this size of netlist.
.options klu
.save v(vdd) v(clk) v(q15) v(xm.dly_in) v(xm.dly_out) v(xm.se) v(xm.xbank.wl15_15) v(xm.xbank.bl15) v(xm.xbank.blb15) v(xm.outn15)
.tran 0.1n {n(read_edge + 4e-9)} {n(read_edge - 1e-9)} 20p

.control
run
let half = v(vdd)[length(v(vdd)) - 1]/2
meas tran m_access trig v(clk) val=$&half rise=1 targ v(q15) val=$&half rise=1
meas tran m_clock trig v(clk) val=$&half rise=1 targ v(xm.dly_in) val=$&half rise=1
meas tran m_chain trig v(xm.dly_in) val=$&half rise=1 targ v(xm.dly_out) val=$&half rise=1
meas tran m_se trig v(xm.dly_out) val=$&half rise=1 targ v(xm.se) val=$&half rise=1
meas tran m_wordline trig v(xm.dly_in) val=$&half rise=1 targ v(xm.xbank.wl15_15) val=$&half rise=1
meas tran m_sense trig v(xm.se) val=$&half rise=1 targ v(xm.outn15) val=$&half fall=1
meas tran m_output trig v(xm.outn15) val=$&half fall=1 targ v(q15) val=$&half rise=1
meas tran m_bl find v(xm.xbank.bl15) when v(xm.se)=$&half rise=1
meas tran m_blb find v(xm.xbank.blb15) when v(xm.se)=$&half rise=1
let access_s = m_access
let clock_s = m_clock
let chain_s = m_chain
let se_buffer_s = m_se
let wordline_s = m_wordline
let sense_s = m_sense
let output_s = m_output
let split_v = m_bl - m_blb
"""
    return tail(text, MACRO_NAMES)


# ------------------------------------------------------------------------
# bitcell: read SNM lobes and write margins under threshold shifts
# ------------------------------------------------------------------------

def cases(devices, steps):
    """(instance, device, shift) with the nominal cell first."""
    found = [(1, None, 0.0)]
    for device, step in zip(devices, steps):
        for shift in (step, -step):
            found.append((len(found) + 1, device, shift))
    return found


def shifts(prefix, case_list):
    lines = ""
    for instance, device, shift in case_list:
        if device is not None:
            handle = device.delvto(f"{prefix}{instance}")
            lines += f"let base = {handle}\nalter {handle} = base + {n(shift)}\n"
    return lines


def snm_names(count):
    return tuple(f"{side}{k}" for k in range(1, count + 1) for side in ("lobe_left_v", "lobe_right_v"))


def snm(header, cells, vdd, devices, steps):
    case_list = cases(devices, steps)
    text = head("rowsieve read SNM lobes of the bitcell under threshold shifts", header, cells)
    text += f"""* supplies and read condition, bitlines held at vdd through 1 kOhm
vdd    vdd   0  {n(vdd)}
vwl    wld   0  {n(vdd)}
rwl    wld   wl 1k

* Loop break: the sweep source forces q through 1 mOhm while qb is free,
* then the two resistors swap, as in the butterfly bench.
vx     fx    0  0
"""
    for k, _, _ in case_list:
        text += (f"rbl{k}   bl{k}  vdd 1k\nrblb{k}  blb{k} vdd 1k\nxc{k}    bl{k} blb{k} wl vdd 0 rowsieve_bitcell\n"
                 f"rqa{k}   fx xc{k}.q  1m\nrqb{k}   fx xc{k}.qb 1e12\n")
    text += "\n.control\n" + shifts("xc", case_list) + f"\n* q forced, qb read\ndc vx 0 {n(vdd)} 0.005\n"
    for k, _, _ in case_list:
        text += f"let ua{k} = (v(fx) - v(xc{k}.qb))/sqrt(2)\nlet va{k} = (v(fx) + v(xc{k}.qb))/sqrt(2)\n"
        text += f"alter rqa{k} 1e12\nalter rqb{k} 1m\n"
    text += f"\n* qb forced, q read\ndc vx {n(vdd)} 0 -0.005\n"
    for k, _, _ in case_list:
        text += f"let ub{k} = (v(xc{k}.q) - v(fx))/sqrt(2)\nlet vb{k} = (v(xc{k}.q) + v(fx))/sqrt(2)\n"
    text += "\n* largest square of each lobe, signed when the lobe is missing\n"
    for k, _, _ in case_list:
        text += f"""setplot dc2
setscale ub{k}
setplot dc1
setscale ua{k}
let d = va{k} - interpolate(dc2.vb{k})
let inside = (ua{k} gt vecmin(dc2.ub{k})) and (ua{k} lt vecmax(dc2.ub{k}))
let left = inside and (ua{k} lt 0)
let right = inside and (ua{k} gt 0)
let left_in = vecmax(d*left - 10*(1 - left))
let left_out = vecmax(-d*left - 10*(1 - left))
let right_in = vecmax(-d*right - 10*(1 - right))
let right_out = vecmax(d*right - 10*(1 - right))
let lobe_left_v{k} = ((left_in gt 0)*left_in - (left_in le 0)*left_out)/sqrt(2)
let lobe_right_v{k} = ((right_in gt 0)*right_in - (right_in le 0)*right_out)/sqrt(2)
"""
    return tail(text, snm_names(len(case_list)))


WRITE_NAMES = ("write_v",)


def write(header, cells, vdd, device, shift, side):
    """One cell written through bl (side q, q from 1 to 0) or through blb
    (side qb), with one device's threshold moved by shift."""
    held, other = ("q", "qb") if side == "q" else ("qb", "q")
    text = head(f"rowsieve write margin of the bitcell, {side} written low", header, cells)
    text += f"""* One cell a deck. When a cell flips, the DC point can fail to converge,
* and gmin stepping then restarts every node from zero and takes any other
* cell near its trip over with it, so shifted cells never share a sweep.
vdd    vdd   0  {n(vdd)}
vwl    wld   0  {n(vdd)}
rwl    wld   wl 1k
vbl    drv   0  {n(vdd)}
rbd    drv   bd 1k
rbh    bh    vdd 1k
"""
    pins = "bd bh" if side == "q" else "bh bd"
    text += f"xc     {pins} wl vdd 0 rowsieve_bitcell\n"
    text += f".nodeset v(xc.{held})={n(vdd)} v(xc.{other})=0\n\n.control\n"
    if device is not None:
        handle = device.delvto("xc")
        text += f"let base = {handle}\nalter {handle} = base + {n(shift)}\n"
    text += f"""op

* The driver continues below ground so that a cell which still holds at
* 0 V reports a negative margin, as in the write-margin bench.
dc vbl {n(vdd)} -0.8 -0.005
let held = v(xc.{held}) gt v(xc.{other})
let write_v = vecmin(v(bd)*held + v(bd)[0]*(1 - held))
"""
    return tail(text, WRITE_NAMES)
