"""Channel-select filter tools: measurements, the production trim procedure and ngspice runs."""
