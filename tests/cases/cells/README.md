Inputs of tests/test_cell_ota.py, written by the project.

`ota_ref_v10.spice` is the OTA's reference netlist of the design of record (subckt `ota`, ports
IBIAS VDD VSS VCM AZ INT INTB INP INN OUTP OUTN), written before the generator (attempt 7), then replaced by the scratch netlist of attempt 10. The test
parses it and the netlist `cuquad.cells.ota.ota_netlist` writes for the default `OtaVariant`,
and compares them device by device: instance names, models, nets in order, W, L and m (m = 1
where a line omits it). When the design of record changes, its sizes change in both places.
