cd /work/main/build/signoff/waimea.sim.probe/spec/probe/tt && stdbuf -oL ngspice -b /work/main/build/signoff/waimea.sim.probe/spec/probe/tt/run.sp
