// Quasi-static envelope model of the Diabec power amplifier at 24.125 GHz.
`include "disciplines.vams"

module diabec_pa(drive, response, supply, common);
  inout drive, response, supply, common;
  electrical drive, response, supply, common;

  // The drive is the source EMF a side of the 50 ohm differential source and the response is the
  // output voltage amplitude across the 50 ohm load, so both carry power in 100 ohm and the gain
  // squared is the transducer gain. The supply current is the output stage's DC current.
  parameter real small_signal_gain = 10 from (0:inf);
  parameter real saturation_amplitude = 1 from (0:inf);    // V
  parameter real compression_order = 2 from (0:inf);
  parameter real quiescent_current = 6m from (0:inf);      // A, both halves
  parameter real current_slope = 25m from (0:inf);         // A/V
  parameter real current_order = 2 from (0:inf);

  real linear, amplitude, current;

  analog begin
    // GAIN COMPRESSION
    linear = small_signal_gain * abs(V(drive, common));
    amplitude = linear / pow(1 + pow(linear / saturation_amplitude, 2 * compression_order),
                             1 / (2 * compression_order));
    V(response, common) <+ amplitude;

    // OUTPUT-STAGE DC CURRENT
    current = pow(pow(quiescent_current, current_order) + pow(current_slope * amplitude, current_order),
                  1 / current_order);
    I(supply, common) <+ current;
  end
endmodule
