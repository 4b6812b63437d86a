"""The FERAL characteriser: ngspice benches on extracted netlists, Liberty and Verilog writers."""
