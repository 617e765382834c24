include = "signoff/soalo.limits.toml"

[[spec]]
name = "divider_delay_spread_cold"
figure = "divider.delay_spread_ps"
max = 2
unit = "ps"
corners = ["ss"]
at = {temp = [-40]}
reason = "the slow process at -40 C"

[[spec]]
name = "quad_edge"
figure = "quad.edge_ps"
max = 100
unit = "ps"
