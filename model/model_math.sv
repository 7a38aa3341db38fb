package model_math;

  // (exp(rate t) - 1) / rate, which tends to t as rate goes to 0
  function real phi(input real rate, input real t);
    real x;
    x = rate * t;
    if (x > -1e-3 && x < 1e-3)
      return t * (1.0 + x * (1.0 / 2 + x * (1.0 / 6 + x * (1.0 / 24 + x / 120))));
    return ($exp(x) - 1.0) / rate;
  endfunction

  // integral of phi from 0 to t, (phi - t) / rate, which tends to t^2 / 2; p is phi(rate, t)
  function real psi(input real rate, input real t, input real p);
    real x;
    x = rate * t;
    if (x > -1e-3 && x < 1e-3)
      return t * t * (1.0 / 2 + x * (1.0 / 6 + x * (1.0 / 24 + x * (1.0 / 120 + x / 720))));
    return (p - t) / rate;
  endfunction

endpackage
