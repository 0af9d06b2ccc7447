# A note for the marker test

Text above the results stays as it is.

## Results

<!-- biquad results begin -->
An older table stands here and is replaced.
| Row | tt |
|---|---|
<!-- biquad results end -->

## Open points

- Text below the results stays as it is.
