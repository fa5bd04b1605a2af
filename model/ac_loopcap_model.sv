// ac_loopcap: VCTRL on one MIM capacitor, fed by the pump current and the PRESET switch

`timescale 1ps / 1fs

module ac_loopcap_model (
  input  real current,
  input  real conductance,
  input  real source_v,
  output real vctrl
);
`include "ac_model_params.svh"

  // VCTRL is brought up to date at every change of its inputs and every 20 ps between
  localparam real TICK_PS = 20.0;

  real capacitance, volts;
  real held_current, held_conductance, held_source;
  realtime last;

  initial begin
    // the whole node: the loop capacitor, the ring's control branch, the pump and the wire
    capacitance = 1.0e-12 * ac_param("c_vctrl_pf");
    volts = 0.0;
    vctrl = 0.0;
    held_current = 0.0;
    held_conductance = 0.0;
    held_source = 0.0;
    last = 0;
  end

  // exact for a constant current and switch over the interval
  task automatic advance();
    real seconds, target, decay;
    seconds = 1.0e-12 * ($realtime - last);
    if (seconds > 0.0) begin
      if (held_conductance > 0.0) begin
        target = held_source + held_current / held_conductance;
        decay = $exp(-seconds * held_conductance / capacitance);
        volts = target + (volts - target) * decay;
      end else begin
        volts = volts + held_current * seconds / capacitance;
      end
    end
    last = $realtime;
    vctrl = volts;
  endtask

  always @(current or conductance or source_v) begin
    advance();
    held_current = current;
    held_conductance = conductance;
    held_source = source_v;
  end

  always #(TICK_PS) if (held_current != 0.0 || held_conductance != 0.0) advance();

  // the benches start the loop at a given VCTRL through this task
  task automatic set_voltage(input real value);
    advance();
    volts = value;
    vctrl = value;
  endtask
endmodule
