cell ("sosy_dfxmh_1") {
    area : 23.772800000;
}
