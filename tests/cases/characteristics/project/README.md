# Test project

## Results

<!-- characteristics: begin -->
| Row | Limit |
|---|---|
| hand-copied | 1 |
<!-- characteristics: end -->

## Getting started

Nothing here changes.
