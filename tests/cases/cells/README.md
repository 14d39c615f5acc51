Inputs of tests/test_cell_ota.py, written by the project.

`ota_ref.spice` is the OTA's reference netlist of the design of record (subckt `ota`, ports
IBIAS VDD VSS VCM AZ INT INTB INP INN OUTP OUTN), written before the generator (attempt 7), then replaced by the scratch netlist of attempt 10, with attempt 12's cascode bias (MB7 8 units, MB6 4 units). The test
parses it and the netlist `cuquad.cells.ota.ota_netlist` writes for the default `OtaVariant`,
and compares them device by device: instance names, models, nets in order, W, L and m (m = 1
where a line omits it). When the design of record changes, its sizes change in both places.
