cd /work/main && bash -e -o pipefail -c 'env | grep SIGNOFF; grep subckt $SIGNOFF_NETLIST; echo x = 1'
