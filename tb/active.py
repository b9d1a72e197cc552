#!/usr/bin/env python3
"""Sparo active supply current bench."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import sparo_points

ROOT = sparo_points.ROOT

# The analog part and the gate-level sequencer are simulated apart, at the same corner and over the
# same window, and their supply currents are added. Together in one deck they took about 45 CPU
# minutes at tt, apart about 8 and 6. The sequencer's supply is vdd_gated behind the header, whose
# drop at the logic's 0.2 uA is far below a millivolt, so the sum stands for the whole circuit.
# Both windows are the ADC period of frames 3 and 4, from 16.25 us after ready rises, and the
# analog one holds the host's second ADC load.
WINDOW = """
let ready_rise = -1
meas tran ready_rise when v(ready)=$&vhalf rise=1
let t_from = ready_rise + 16u + 0.25u
let t_to = t_from + 32u
meas tran idd_mean avg i(vsupply) from=$&t_from to=$&t_to
"""

ANALOG_DECK = """Sparo active current, analog part
.include {header}
.include {netlist}
.include {top}
.include {drive}
.include {adc}
.include {host}

vsupply vdd 0 {{vdd}}

* ADC loads in frames 2 and 4
* The run stops 99 us after enable, past the end of frame 4 even at the latest start of frame 0.
vallow adc_allow 0 {{vdrive}}
xhost ready xdut.hold xdut.core_on xdut.sample adc_allow adc_connect adc_reset adc_host
xadc vref adc_connect adc_reset 0 adc_sampler

* Clock pins of the gate-level sequencer
* Seven flip-flops and the clock gate take the clock, 24.3 fF by the kit's typical Liberty
* (2.77 fF and 4.94 fF). The logic deck drives them from an ideal source, so their charge is drawn
* here, from clk_buf's driver.
cclock_pins xdut.clk_buf 0 24.3f
.ic v(vref)=0.4 v(xdut.vdd_gated)=0
.csparam vhalf={{vdd/2}}
.csparam vdrive_half={{vdrive/2}}

.control
set num_threads=1
save v(ready) v(adc_connect) i(vsupply)
tran 10n 100u uic
{window}
let t_connect = -1
meas tran t_connect when v(adc_connect)=$&vdrive_half rise=2
let load_in_period = 0
if t_connect > t_from and t_connect < t_to
  let load_in_period = 1
end
let idd_ua = -1e6*idd_mean
print load_in_period idd_ua
.endc
.end
"""

LOGIC_DECK = """Sparo active current, gate-level sequencer
.include {header}
.include {cells}
.include {gates}

* Sequencer on its own rail
* The clock has the sharp edges of the pin buffer, and reset is released at about the time that
* bias_ok releases it in the whole circuit at tt.
vsupply vdd_gated 0 {{vdd}}
vclk clk 0 pulse(0 {{vdd}} 0.5u 0.1n 0.1n 0.5u 1u)
vreset reset_n 0 pwl(0 0 7.5u 0 7.51u {{vdd}})
xsequencer_gates vdd_gated 0 reset_n clk kick boost core_on sample hold ready sparo_seq_gates
.csparam vhalf={{vdd/2}}

.control
set num_threads=1
save v(ready) i(vsupply)
* The gate-level run stops on a timestep too small at some step caps and clock edges, at a clock
* edge each time. With this netlist a 10 ns cap stopped at 51.5 us, and 5 ns runs through.
tran 10n 100u 0 5n
{window}
let idd_ua = -1e6*idd_mean
print idd_ua
.endc
.end
"""


def start(folder, spiceinit, name, text):
    """Write one deck and start it as a single-thread ngspice process."""
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / f"{name}.spice").write_text(text)
    log = open(folder / f"{name}.log", "w")
    print(f"start {name}", flush=True)
    process = subprocess.Popen(["ngspice", "-b", f"{name}.spice"], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, env=sparo_points.ngspice_environment())
    return name, process, log


def finish(folder, run, figures):
    """Wait for one deck and return its named figures."""
    name, process, log = run
    code = process.wait()
    log.close()
    text = (folder / f"{name}.log").read_text(errors="replace")
    if code != 0:
        raise RuntimeError(f"{name}: ngspice ended with {code}")
    if re.search(r"^\s*Error", text, re.MULTILINE):
        raise RuntimeError(f"{name}: ngspice reported an error, see {folder / name}.log")
    return sparo_points.parse_figures(text, figures)


def main():
    settings = sparo_points.environment()
    folder = pathlib.Path(settings["SIGNOFF_DIR"]) / "active"
    spiceinit, top = sparo_points.prepare(settings, folder)
    cells = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not cells.is_file():
        raise RuntimeError(f"no kit standard cells at {cells}")

    # Start both parts
    analog = start(folder, spiceinit, "analog", ANALOG_DECK.format(
        header=settings["SIGNOFF_HEADER"], netlist=settings["SIGNOFF_NETLIST"], top=top,
        drive=ROOT / "tb/drive.spice", adc=ROOT / "tb/adc.spice", host=ROOT / "tb/adc_host.spice",
        window=WINDOW))
    logic = start(folder, spiceinit, "logic", LOGIC_DECK.format(
        header=settings["SIGNOFF_HEADER"], cells=cells, gates=ROOT / "spice/sparo_seq_gates.spice",
        window=WINDOW))

    # Add the two currents
    analog_figures = finish(folder, analog, ("load_in_period", "idd_ua"))
    logic_figures = finish(folder, logic, ("idd_ua",))
    if analog_figures["load_in_period"] != 1:
        raise RuntimeError("the ADC load missed the analog window, so no active current figure")
    print(f"idd_analog_ua = {analog_figures['idd_ua']:.4f}")
    print(f"idd_logic_ua = {logic_figures['idd_ua']:.4f}")
    print(f"idd_active_ua = {analog_figures['idd_ua'] + logic_figures['idd_ua']:.4f}")


if __name__ == "__main__":
    sparo_points.run_bench(main, "active")
