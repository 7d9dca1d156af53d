#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# p1db.py  Single-tone compression ramp on the schematic core
# ------------------------------------------------------------------------------

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# signoff hands the core over as $SIGNOFF_NETLIST, the schematic with its wire
# loads while the core is undrawn; the top and its coils are included here
TOP = ["cells/coil.spice", "cells/lna.spice"]

# ------------------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------------------
# A slow ramp, 0.25 dB a window of six periods, keeps the bias network
# settled, so one transient stands in for a stepped power sweep.
F0         = 5.5e9
SETTLE_NS  = 10.0
START_DBM  = -36.0
STOP_DBM   = -8.0
CYCLES     = 6
DB_PER_WIN = 0.25
STEPS      = 32

PERIOD_NS = 1e9 / F0
RATE      = DB_PER_WIN / (CYCLES * PERIOD_NS)
STOP_NS   = SETTLE_NS + (STOP_DBM - START_DBM) / RATE


def deck(header, netlist, vdd):
    includes = "\n".join(f".include {os.path.join(ROOT, name)}" for name in TOP)
    # available power P dBm from 50 ohm needs an open-circuit amplitude of
    # sqrt(8 * 50 * 1 mW) * 10^(P/20)
    amplitude = f"0.632456*exp(0.115129*({START_DBM}+{RATE}*max(time*1e9-{SETTLE_NS},0)))"
    return f"""* p1db ramp
.include {header}
.include {netlist}
{includes}

vcc   vcc  0    {vdd}
vpd   pdi  0    0
rpd   pdi  pd   1k
biref iref 0    i = 100u*(temper+273.15)/300.15
riref iref 0    1meg

bvs   vs   0    v = {amplitude}*sin(6.283185307*{F0}*time)
rs    vs   rfin 50
xdut  rfin rfout vcc 0 iref pd lna
xdi1  vcc rfin  0 diodevdd_2kv
xdi2  vcc rfin  0 diodevss_2kv
xdo1  vcc rfout 0 diodevdd_2kv
xdo2  vcc rfout 0 diodevss_2kv
rl    rfout 0   50

.control
save v(vs) v(rfout) v(xdut.xcore.xs1.cq) v(xdut.c1) v(xdut.e1) v(xdut.c2) v(xdut.xcore.xs2.cq2) v(xdut.xcore.xs2.e2)
tran {PERIOD_NS / STEPS:.6f}n {STOP_NS:.3f}n 0 {PERIOD_NS / STEPS:.6f}n
linearize
let vce1 = v(xdut.xcore.xs1.cq) - v(xdut.e1)
let vce2 = v(xdut.xcore.xs2.cq2) - v(xdut.xcore.xs2.e2)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata p1db.dat v(vs) v(rfout) vce1 vce2
.endc
.end
"""


def spiceinit(pdk_root):
    osdi = os.path.join(pdk_root, "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {os.path.join(osdi, name)}" for name in
              ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    vdd = os.environ["SIGNOFF_VDD"]
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

    with open(os.path.join(run_dir, ".spiceinit"), "w") as handle:
        handle.write(spiceinit(pdk_root))
    with open(os.path.join(run_dir, "p1db.sp"), "w") as handle:
        handle.write(deck(header, os.environ["SIGNOFF_NETLIST"], vdd))

    # ngspice exits 0 after a failed control line, so the data file is the test
    data = os.path.join(run_dir, "p1db.dat")
    if os.path.exists(data):
        os.remove(data)
    with open(os.path.join(run_dir, "ngspice.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", "p1db.sp"], cwd=run_dir,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0 or not os.path.exists(data):
        sys.exit(f"p1db: ngspice failed (exit {status}); see {run_dir}/ngspice.log")
    with open(os.path.join(run_dir, "ngspice.log")) as log:
        errors = [line for line in log if line.lower().startswith("error")]
    if errors:
        sys.exit(f"p1db: ngspice reported: {errors[0].strip()}")

    command = [sys.executable, os.path.join(ROOT, "measure/p1db.py"), data,
               "--start", str(SETTLE_NS), "--cycles", str(CYCLES),
               "--vce", "vce1", "vce2"]
    sys.exit(subprocess.run(command).returncode)


if __name__ == "__main__":
    main()
