echo "vector ${number}"
${levels}
op
let level = v(${output})
let supply = i(vpwr)
print level supply
destroy all
