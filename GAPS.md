# Open figures

The one list of figures not yet met. CI prints it; no release is cut while it holds a row.

| figure | target | measured | command |
|---|---|---|---|
