cd /work/main/build/signoff/waimea.sim.probe2/spec/probe2/tt && stdbuf -oL ngspice -b /work/main/build/signoff/waimea.sim.probe2/spec/probe2/tt/run.sp
