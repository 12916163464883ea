// One DFT bin of a sample record, included in the model's testbench and sweep driver.

  real tone_record[RECORD];  // filled by the including module, one sample a step

  // A tone on an exact bin of the record sees no leakage.
  function automatic real tone_amplitude(input int bin);
    real phase, sum_re, sum_im;
    sum_re = 0.0;
    sum_im = 0.0;
    for (int n = 0; n < RECORD; n++) begin
      phase = 2.0 * PI * bin * n / RECORD;
      sum_re += tone_record[n] * $cos(phase);
      sum_im -= tone_record[n] * $sin(phase);
    end
    return 2.0 / RECORD * $sqrt(sum_re ** 2 + sum_im ** 2);
  endfunction
