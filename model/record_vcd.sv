// VCD of the controller in the record, every level down to the cells' pins

`timescale 1ns / 1ps

module record_vcd;

  string vcd_name;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd_name)) $fatal(1, "record_vcd: no +vcd file");
    $dumpfile(vcd_name);
    $dumpvars(0, record_tb.pair.ctrl);
  end

endmodule
