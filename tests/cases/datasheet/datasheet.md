# Sheet

<!-- characteristics: begin -->
stale line
<!-- characteristics: end -->

<!-- pending: begin -->
<!-- pending: end -->
end
