library (planted) {
  comment : "réglage lent";
}
