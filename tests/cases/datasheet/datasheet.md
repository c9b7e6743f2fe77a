# Sheet

<!-- characteristics: begin -->
stale line
<!-- characteristics: end -->

<!-- pending: begin -->
<!-- pending: end -->

<!-- enable: begin -->
stale enable line
<!-- enable: end -->
end
