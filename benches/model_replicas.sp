sasexg model bench, replicas of the drawn core's output devices

*******************************************************************************
* Replicas at the channel's operating point
*******************************************************************************
* The LNA core is drawn, so its devices are renumbered in the extraction and
* are not probed. The model bench copies the tail, the second stage and the
* compensation and feedback capacitors from the extracted netlist into this
* fixture, with the node voltages that the channel's operating point gave.
.include model_replica_devices.spice

vdd    vdd    0  {vdd_op}
vbp    vbp    0  {vbp_op}
vtail  tail   0  {tail_op}
vstage stage1 0  {stage1_op}
vout   out    0  {out_op}

.options itl1=2000 reltol=1e-4 abstol=1e-13

.control
set num_threads=1
op
write model_replicas.raw
.endc
.end
