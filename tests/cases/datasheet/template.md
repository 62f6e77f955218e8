# Demo

{{verdict:demo}}

{{rows:demo:spec}}

{{open:demo:spec}}

{{rows:demo:project}}

{{open:demo:project}}

{{faults:demo}}

From @RUN@.
