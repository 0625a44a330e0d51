// ENKOR channel, real-number model

`timescale 1ns / 1ps

module enkor_channel (
    input  logic       rst,
    input  logic       cmp_clk,
    input  logic [6:0] t,
    input  logic [3:0] b,
    input  logic       h,
    input  logic       g,
    input  real        i_column,
    output logic       cmp,
    output real        i_dac,
    output real        i_net,
    output real        v_int,
    output real        v_sum
);

  // Block parameters, nominal until load_parameters reads a corner's
  // The DAC currents are those of code 0, of each code line alone and of
  // H alone. Lines are numbered as the ports, T6 to T0 and then B3 to B0.
  real i_zero = 0.0;
  real i_line[11] = '{160e-9, 160e-9, 160e-9, 160e-9, 160e-9, 160e-9, 160e-9,
                      80e-9, 40e-9, 20e-9, 10e-9};
  real i_half = 5e-9;
  real g_dac_rel = 0.0;
  real c_f = 10e-12;
  real c_f_low = 50e-12;
  real c_column = 20e-12;
  real v_ref = 1.5;
  real v_os_ota = 0.0;
  real v_reset_step = 0.0;
  real v_os_cmp = 0.0;
  real v_int_min = 0.2;
  real v_int_max = 3.1;

  // Integration state
  // q is the charge that the net current has brought to the summing node
  // since RST fell. v_start is INT just after the release.
  real q = 0.0;
  real v_start = 1.5;
  real t_last = 0.0;

  logic [10:0] lines;
  assign lines = {t, b};

  // Read "name value" lines of a corner's block simulations
  task automatic load_parameters(input string path);
    int    file;
    string name;
    real   value;
    int    index;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "enkor_channel: cannot open %s", path);
    while ($fscanf(file, "%s %f\n", name, value) == 2) begin
      if ($sscanf(name, "i_line%d", index) == 1 && index >= 0 && index < 11) i_line[index] = value;
      else if (name == "i_zero") i_zero = value;
      else if (name == "i_half") i_half = value;
      else if (name == "g_dac_rel") g_dac_rel = value;
      else if (name == "c_f") c_f = value;
      else if (name == "c_f_low") c_f_low = value;
      else if (name == "c_column") c_column = value;
      else if (name == "v_ref") v_ref = value;
      else if (name == "v_os_ota") v_os_ota = value;
      else if (name == "v_reset_step") v_reset_step = value;
      else if (name == "v_os_cmp") v_os_cmp = value;
      else if (name == "v_int_min") v_int_min = value;
      else if (name == "v_int_max") v_int_max = value;
      else $fatal(1, "enkor_channel: unknown parameter %s in %s", name, path);
    end
    $fclose(file);
    update();
  endtask

  // DAC current by superposition of the lines that are on, scaled by the
  // array's output conductance where the column leaves VREF
  function automatic real dac_current(input logic [10:0] on, input logic half, input real v_column);
    real sum;
    sum = i_zero;
    for (int k = 0; k < 11; k++) if (on[10-k]) sum += i_line[k] - i_zero;
    if (half) sum += i_half - i_zero;
    return sum * (1.0 + g_dac_rel * (v_column - v_ref));
  endfunction

  // Feedback capacitance at the present gain
  function automatic real feedback();
    return g === 1'b1 ? c_f_low : c_f;
  endfunction

  // INT from the charge, held between the OTA's rails
  function automatic real int_voltage(input real charge);
    real free;
    free = v_start - charge / feedback();
    if (free < v_int_min) return v_int_min;
    if (free > v_int_max) return v_int_max;
    return free;
  endfunction

  // Summing node, which leaves the virtual ground once INT sits at a rail
  // The charge that Cf could not take then lies on the column and on Cf.
  function automatic real sum_voltage(input real charge);
    real excess;
    excess = charge - feedback() * (v_start - int_voltage(charge));
    return v_ref + v_os_ota + excess / (c_column + feedback());
  endfunction

  // Bring the state up to now with the last net current
  task automatic advance();
    if (!rst) q += i_net * ($realtime - t_last) * 1e-9;
    t_last = $realtime;
  endtask

  task automatic update();
    advance();
    v_int = rst ? v_ref + v_os_ota : int_voltage(q);
    v_sum = rst ? v_ref + v_os_ota : sum_voltage(q);
    i_dac = dac_current(lines, h, v_sum);
    i_net = i_column - i_dac;
  endtask

  // Reset holds INT and the summing node at VREF plus the OTA's offset.
  // Releasing it leaves the switch's injection on INT.
  always @(rst) begin
    advance();
    q = 0.0;
    v_start = v_ref + v_os_ota + v_reset_step;
    update();
  end

  always @(lines or h or i_column) update();

  // Switch the feedback capacitance
  // A change of G during a ramp is flagged, since the logic never makes one.
  // The model then spreads the ramp's whole charge over the new capacitance,
  // which holds only for a switch to low gain.
  always @(g) begin
    if (rst === 1'b0) $warning("enkor_channel: G changed to %b while RST was low at %0.1f ns", g, $realtime);
    update();
  end

  // Decide on the strobe, with the comparator's own offset
  always @(posedge cmp_clk) begin
    update();
    cmp <= v_int < v_ref + v_os_cmp;
  end

  // Read INT and the summing node at any time
  function automatic real int_now();
    return rst ? v_ref + v_os_ota : int_voltage(q + i_net * ($realtime - t_last) * 1e-9);
  endfunction

  function automatic real sum_now();
    return rst ? v_ref + v_os_ota : sum_voltage(q + i_net * ($realtime - t_last) * 1e-9);
  endfunction

  initial cmp = 1'b0;

endmodule
