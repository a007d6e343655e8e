| figure | target | measured | issue |
|---|---|---|---|
