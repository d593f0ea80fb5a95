"""IM3 bench: in each coarse range, the setting that the calibration's rule finds by .ac with that range
held, then two tones at it. A part whose process lies between the corners can take either range at the
coarse vote's seam, so both ranges' locks must be linear enough."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench_run  # noqa: E402
import drift  # noqa: E402
import lawtune_measure as measure  # noqa: E402

ROOT = drift.ROOT
RANGES = (0, 1)
CODES_USED = (8, 56)    # the codes a calibration may end on
TONES = (19.5e6, 20.5e6)
TONE_AMPLITUDE = 0.0125  # each tone's peak, differential: 25 mVpp
T_TWO_TONE = 3.02e-6
T_TWO_TONE_START = 1.0e-6

HEAD = """* lawtune IM3 at one corner, range {coarse}
.include {header}
.include {netlist}
.param code=0
.param slice=0
.param a_tone=0
.include {root}/benches/analog_fixture.inc

* the .ac source, or two tones, differential through 500 ohm a side at 1.2 V
vlow d1 0 dc 0 ac 1 sin(0 {{a_tone}} {f_low})
vhigh dp d1 sin(0 {{a_tone}} {f_high})
vcm icm 0 1.2
esp sp icm dp 0 0.5
esn sn icm dp 0 -0.5
rsp sp inp 500
rsn sn inn 500

.control
set wr_singlescale
set wr_vecnames
* the search within the range: calibration mode on and the half cell off during the trials
alterparam half = 0
alterparam cal_mode = 1
alterparam slice = {coarse}
set code_now = 0
foreach bit {bits}
  let trial = $code_now + $bit
  set trial_now = "$&trial"
  alterparam code = $trial_now
  reset
  {vote_ac}
  let vbp = v(bpp) - v(bpn)
  wrdata trial_{coarse}_{{$trial_now}}.dat vbp
  let phase = ph(vbp)
  if phase[2] < 0
    set code_now = "$trial_now"
  end
end
echo found {coarse} $code_now

* two tones at the found code, the half cell on and calibration mode off, as after done
alterparam half = 1
alterparam cal_mode = 0
alterparam code = $code_now
alterparam a_tone = {amplitude}
reset
save v(bpp) v(bpn)
tran 0.1n {t_end} 0 1n
let vbp = v(bpp) - v(bpn)
wrdata two_tone_{coarse}.dat vbp
.endc
.end
"""


def search_range(below, coarse):
    """The code that the SAR's current bits find with the coarse bit held at COARSE: each bit MSB first,
    set on trial and kept when BELOW(coarse, trial) says fc lies below the target."""
    code = 0
    for bit in drift.BITS:
        if below(coarse, code | bit):
            code |= bit
    return code


def replay(folder, coarse, code):
    """The session's code in range COARSE replayed from its trials' records by the calibration's rule."""
    def below(trial_coarse, trial_code):
        freq, vectors = measure.read_wrdata(os.path.join(folder, f"trial_{trial_coarse}_{trial_code}.dat"), ["vbp"])
        phase = measure.phase_at(freq, vectors["vbp"], drift.F_TARGET)
        if abs(phase) >= drift.PHASE_LIMIT:
            raise ValueError(f"trial {trial_coarse}, {trial_code}: BP beyond 135 deg of the tone")
        return phase < 0
    found = search_range(below, coarse)
    if found != code:
        raise ValueError(f"search session found code {code} in range {coarse}; its trials replayed give {found}")
    return found


def worst_used(im3_dbc, codes):
    """(range, dBc) of the worst IM3 over the ranges whose lock lies within CODES_USED; none is an error."""
    used = {coarse: value for coarse, value in im3_dbc.items() if CODES_USED[0] <= codes[coarse] <= CODES_USED[1]}
    if not used:
        raise ValueError(f"no range locks within codes {CODES_USED[0]} to {CODES_USED[1]}: {codes}")
    return measure.worst(used, "max")


def main():
    folder = bench_run.environment("im3", "SIGNOFF_DIR")
    header = bench_run.environment("im3", "SIGNOFF_HEADER")
    netlist = bench_run.environment("im3", "SIGNOFF_NETLIST")
    codes, im3_dbc = {}, {}
    for coarse in RANGES:
        deck = HEAD.format(coarse=coarse, header=header, netlist=netlist, root=ROOT, f_low=TONES[0],
                           f_high=TONES[1], bits=" ".join(str(bit) for bit in drift.BITS), vote_ac=drift.VOTE_AC,
                           amplitude=TONE_AMPLITUDE, t_end=T_TWO_TONE)
        log = bench_run.ngspice("im3", folder, f"im3_{coarse}", deck)
        try:
            found_coarse, code = drift.found_line(log)
            if found_coarse != coarse:
                raise ValueError(f"search log: range {found_coarse}, expected {coarse}")
            codes[coarse] = replay(folder, coarse, code)
            t, vectors = measure.read_wrdata(os.path.join(folder, f"two_tone_{coarse}.dat"), ["vbp"])
            im3_dbc[coarse] = measure.im3(t, vectors["vbp"], *TONES, T_TWO_TONE_START)[0]
        except ValueError as error:
            raise SystemExit(f"im3: range {coarse}: {error}")
        print(f"code_range{coarse} = {codes[coarse]}")
        print(f"im3_dbc_range{coarse} = {im3_dbc[coarse]:.2f}")
    try:
        coarse, value = worst_used(im3_dbc, codes)
    except ValueError as error:
        raise SystemExit(f"im3: {error}")
    print(f"worst_range = {coarse}")
    print(f"worst_dbc = {value:.2f}")


if __name__ == "__main__":
    main()
