# Pin-mapping cases on the Tech2 stack (tech2.yaml), uniform grid, track origin
# fixed at (0, 0): grid lines every 15 units in x and y (0, 15, 30, ...), a
# metal1 wire 6 units wide. Pins are [x0, y0, x1, y1] in design units.
region: [0, 0, 120, 120]
cases:
  one_point:        # centred on the crossing of x = 15 and y = 30
    pins: [{name: P, net: A, layer: metal1, rect: [12, 27, 18, 33]}]
    blocks: {P: [[1, 2]]}
    assigned: {P: [[1, 2]]}
  two_points:       # x = 20 lies between the lines at 15 and 30
    pins: [{name: P, net: A, layer: metal1, rect: [17, 27, 23, 33]}]
    blocks: {P: [[1, 2], [2, 2]]}
    assigned: {P: [[1, 2]]}
  four_points:      # (20, 35): off the lines in both axes
    pins: [{name: P, net: A, layer: metal1, rect: [17, 32, 23, 38]}]
    blocks: {P: [[1, 2], [1, 3], [2, 2], [2, 3]]}
    assigned: {P: [[1, 2]]}
  shared_point:     # Q takes the point P does not share
    pins: [{name: P, net: A, layer: metal1, rect: [17, 27, 23, 33]},
           {name: Q, net: B, layer: metal1, rect: [27, 27, 33, 33]}]
    blocks: {P: [[1, 2], [2, 2]], Q: [[2, 2]]}
    assigned: {P: [[1, 2]], Q: [[2, 2]]}
  unassignable:     # both points of P are blocked by Q of another net too
    pins: [{name: P, net: A, layer: metal1, rect: [17, 27, 23, 33]},
           {name: Q, net: B, layer: metal1, rect: [22, 27, 28, 33]}]
    error: "pin P of net A"
  equivalent:       # the two ends of one gate strip: one component
    pins: [{name: G_bot, net: G, layer: poly, rect: [43, 0, 47, 4], group: strip},
           {name: G_top, net: G, layer: poly, rect: [43, 86, 47, 90], group: strip}]
    components: 1
  virtual:          # a virtual pin of A blocks nothing: Q (net B) keeps both points
    pins: [{name: P, net: A, layer: metal2, rect: [17, 27, 23, 33], virtual: true},
           {name: Q, net: B, layer: metal2, rect: [17, 27, 23, 33]}]
    blocks: {Q: [[1, 2], [2, 2]]}
    assigned: {Q: [[1, 2]]}
