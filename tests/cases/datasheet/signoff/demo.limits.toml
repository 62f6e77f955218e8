kind = "models"
kit = "sky130"

[[spec]]
name = "width"
figure = "qvco.width_um"
min = 1
max = 3
unit = "um"
about = "width of the test row"

[[spec]]
name = "noise"
figure = "model.noise"
max = 5
corners = ["slow"]
about = "noise of the test row at slow"
